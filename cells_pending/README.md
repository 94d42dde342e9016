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

## x2 drives of the three-input PFAL functions (issue 16)

`pandxor_2`, `pmaj3_2`, `pxor3_2` (every device of the x1 cell as 2 fingers, strips around one
hub net each, as the shipped `pand2_2`, `por2_2`, `pxor2_2`) draw and route with the generator,
are 17.02, 16.10 and 17.02 um wide, and passed on the branch of issue 16: Magic and KLayout DRC 0
between taps and in the abutment array, LVS unique alone and between taps, the PFAL truth table
and Verilog model comparison at tt, ss and ff (16/16 vectors; 28.19, 28.11, 27.64 fJ per cycle at
tt, 29.85, 27.21, 30.39 at ss), and every QA check but `abut`: any two of them side by side
between two taps span more than the 27.6 um tap spacing, so the diffusion at their abutment is
over 15 um from every n-tap (Magic LU.3, 240 findings, only on pairs of these three). In a legal
row a tap stands between them; a QA abutment placement that is not a legal row is not changed
here. To ship them: cells of at most 13.8 um (two trees side by side rather than fingers in one
strip?) or an abutment placement with the row's taps. Their characterization was stopped
unfinished (energy sweeps of over an hour each on a loaded machine).
