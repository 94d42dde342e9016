# Reversible cells not shipped yet

Symbolic sources and hand-written CDL of the phase-2 cells that the library does not ship yet
(the generator reads only `cells/`). Each is a row of `UNMET.md` or part of one.

- `prmaj_1_pre`, `pruma_1`, `pruma_1_pre`: blocks of three bit cells with a tap cell at each end
  (as the shipped `pperes_1`, `pperes_1_pre`, `prmaj_1`). The composer now keeps two access
  crossings of every pin free (QA `access`): stacks only where every other pin keeps such a pair,
  and two crossings per stub reserved from the met2 join's met1. Under that reservation these
  three do not join: the met2 router walls in a stack's terminal ("net R_H: terminal R_H#2
  cannot be reached", prmaj_1_pre; "net C_L: terminal C_L#1 cannot be reached", pruma_1 with
  its parts reordered) or leaves a same-net met2 gap it cannot bridge ("net A_H: met2 pieces
  ... closer than the spacing without touching", pruma_1 as written), in every one of the 24
  net orders. Without the reservation they join, but QA `access` then finds 8 pins with fewer
  than two access points (prmaj_1_pre B_H, B_L, C_H; pruma_1 NQ_H, NQ_L, NR_H; pruma_1_pre
  B_H, C_H): the join's met1 steps and via pads sit on their crossings. All three of their
  inputs are shared by the three parts (six shared nets, against four in prmaj_1), so every
  trunk crosses every part's stubs. Next: a join that routes the met1 steps off the crossings
  as a cost rather than a wall, or parts whose stubs sit outside the band the trunks use.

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
