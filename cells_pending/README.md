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
