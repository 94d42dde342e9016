# Damaged UNMET list: the measured value is not what the probe measures (must be caught).

| figure | target | measured | command | issue |
|---|---|---|---|---|
| a corner | characterized | no Liberty lib/olrow_pfal__xx_999C_9v99.lib | `olrow probe corner xx_000C_0v00` | test case |
