# lef21 3.0.0-pre.2 workaround

LEF is written with the `lef21` crate (3.0.0-pre.2, the version crates.io serves), whose writer
produces text that no LEF reader, its own included, accepts, and which panics on some shapes.
`olrow_views::to_lef_text` therefore (1) refuses, with an error and before calling lef21, any
`PATH` or `ITERATE` geometry (lef21 returns an error on the first and panics with
`unimplemented!` on the second); our LEF generator only ever builds `RECT` and `POLYGON`
shapes, so this never fires on our library; (2) post-processes the text lef21 returns, line
by line: an unindented line of exactly the form `MACRO <name> ;`, `SITE <name> ;` or
`END <name> ;` (lef21's opening line of a macro, and the opening and closing lines of a site
definition) loses its trailing ` ;`; a `;` glued to the preceding word (lef21 writes the
site's `CLASS CORE;`, which its own lexer reads as the single word `CORE;`) gets a blank before
it; trailing blanks are trimmed and the double blank of `CLASS CORE  ;` is collapsed. Nothing
else is changed. The round-trip test writes our library's LEF this way and reads it back with
lef21's parser (`olrow_views::read_lef`); the kit's `sky130_fd_sc_hd.lef` is read by the same
parser unmodified (437 macros), so reading needed no workaround.
