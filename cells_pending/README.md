# Reversible cells not shipped yet

Symbolic sources and hand-written CDL of the phase-2 cells that the library does not ship yet
(the generator reads only `cells/`). Each is a row of `UNMET.md`:

- `ptoffoli_1`, `ptoffoli_1_pre`: do not draw since the pin stubs keep their two access crossings
  a via pitch apart (QA `access`, issue 13): "net B_H: li1 pieces ... closer than the spacing
  without touching (pin A_L: no room for a pin stub on the access grid)", in every strip order
  and spread the generator tries. They drew, signed off and passed the reversible bench before
  that change (branch work of issue 11).
- `pperes_1`, `pperes_1_pre`: blocks composed of `ptoffoli_1(_pre)` and so not drawable either.
- `prmaj_1`, `prmaj_1_pre`, `pruma_1`, `pruma_1_pre`: draw and sign off, but QA `access` finds 10
  pins with fewer than two access points (the composer's met2 vias sit on neighbouring pins'
  access crossings), and at 27.6 um they are as wide as the tap spacing, so no cell can abut them
  inside a legal row (QA `abut` reports LU.2/LU.3 for every such pair).

`rsim_ptoffoli_1_pre_wrong_next_stage_rails.toml` is that cell's damaged copy; the shipped
equivalent is `tests/cases/rsim_prmaj3_1_pre_wrong_next_stage_rails.toml`.
