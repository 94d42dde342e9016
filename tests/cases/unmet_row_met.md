# Damaged UNMET list: pbuf_1 has every view, so this row's figure is met (must be caught).

| figure | target | measured | command | issue |
|---|---|---|---|---|
| pbuf_1 views | every view | 1 of 1 lack views: pbuf_1 (md) | `olrow probe cells pbuf_1` | test case |
