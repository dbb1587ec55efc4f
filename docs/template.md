# The NibbleTree row template (`tech/template.py`)

Every length in the library comes from `tech/template.py`. This page gives, for each number,
the SG13G2 rule or tech-LEF entry it comes from and the arithmetic behind it. Rule names are the ones
in *SG13G2 Layout Rules Rev. 0.4* (`$PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_layout_rules.pdf`);
"LEF" is the kit tech LEF `libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`. All values in um.
Written against `template.py` at commit 6479e32 (six channel levels, tracks 3..8).

![two rows: tap, nt_inv_1, nt_xor2_1, nt_fill_1, tap; the upper row is FS-flipped and shares VDD](img/row.png)

*Two rows (lower: N, upper: FS, sharing the VDD rail at track 12): `nt_tap`, `nt_inv_1`,
`nt_xor2_1`, `nt_fill_1`, `nt_tap`. Grey guides: Metal1 tracks y = k*0.42 (numbered at the left),
Metal2 tracks / device columns x = k*0.48 (ticks top and bottom), cell edges (long vertical
lines). Kit colours (`sg13g2.lyp`); pin shapes and prBoundary hidden. Made by
`docs/make_pictures.py`. These pictures show the cells at the full pitch (one column per 0.48 track), as they
were before the row cells moved to the half pitch; section 8 shows the half pitch.*

| cell | | cell | |
|---|---|---|---|
| `nt_inv_1` | ![](img/cells/nt_inv_1.png) | `nt_xor2_1` | ![](img/cells/nt_xor2_1.png) |
| `nt_tap` | ![](img/cells/nt_tap.png) | `nt_fill_1` | ![](img/cells/nt_fill_1.png) |

## 1. Grid and units

| name | value | source |
|---|---|---|
| `DBU` | 0.001 | database unit of the kit layouts (1 nm) |
| `GRID` | 0.005 | LEF `MANUFACTURINGGRID 0.005`; rules §3.1 "all features are on a drawing grid of 5 nm". Every derived coordinate is snapped to it (`gatematrix.snap`); PCell lengths off this grid are refused. |

## 2. Row: height and tracks

| name | value | source |
|---|---|---|
| `M1_PITCH` | 0.42 | LEF `LAYER Metal1 DIRECTION HORIZONTAL PITCH 0.42 OFFSET 0.0` |
| `M2_PITCH`, `SITE_W` | 0.48 | LEF `LAYER Metal2 DIRECTION VERTICAL PITCH 0.48 OFFSET 0.0`; the kit `CoreSite` is also 0.48 wide |
| `M1_TRACK_OFFSET`, `M2_TRACK_OFFSET` | 0 | LEF `OFFSET 0.0`: Metal1 tracks at y = k*0.42, Metal2 tracks at x = k*0.48 |
| `ROW_TRACKS` | 12 | design choice (kit row: 3.78 = 9 tracks) |
| `ROW_HEIGHT` | 5.04 | 12 * 0.42 |

**Why a whole number of Metal1 tracks.** The rails sit on tracks 0 and 12. Rows are placed
N, FS, N, ... sharing rails, so row r starts at r*5.04; as 5.04 is a multiple of 0.42 every row's
internal tracks coincide with the router's global Metal1 grid (an FS flip maps track k to
track 24-k, still a track). Likewise the cell width is a whole number of 0.48 sites, and every pin's Via1
landing (at the half pitch, section 8) or every device column (at the full pitch) is at x = k*0.48, so every
pin sits on a router Metal2 track in any placement (a mirrored cell keeps them on the grid because its width
is a whole number of sites).

**Why 12 and not the kit's 9.** The extra 1.26 buys wider devices (nMOS up to 0.96, pMOS up to 1.34,
see §5) and six in-cell routing levels (§6) -- no rule changes. Track use inside one row:

| tracks | y | use |
|---|---|---|
| 0, 12 | 0, 5.04 | VSS, VDD rails |
| 1, 2 | 0.42, 0.84 | over the nMOS diffusion: S/D straps only (track 1 is blocked by the rail, see §3) |
| 3 | 1.26 | channel level 0: runs over the nMOS Activ (Metal1 over Activ is legal) |
| 4..7 | 1.68 .. 2.94 | channel levels 1..4: between the diffusions, the only tracks that carry gate contacts |
| 8 | 3.36 | channel level 5: runs over the pMOS Activ |
| 9..11 | 3.78 .. 4.62 | over the pMOS diffusion: S/D straps only |

## 3. Rails

| name | value | source |
|---|---|---|
| `RAIL_W` | 0.48 | VDD/VSS Metal1, centred on the cell edge (0.24 inside each of the two rows sharing it) |
| `RAIL_SPACE` | 0.22 | M1.e: "Min. space of Metal1 lines if at least one line is wider than 0.3 um and the parallel run is more than 1.0 um" = 0.22 (LEF SPACINGTABLE: width 0.30, PRL 1.00 -> 0.22) |

Why 0.48:

* It carries the row current: LEF Metal1 `DCCURRENTDENSITY AVERAGE 1` (mA/um width) gives 0.48 mA
  average per rail, shared by two rows. The kit's rail is 0.44 (`RECT 0 -0.22 1.44 0.22` in
  `sg13g2_inv_1`); 0.48 (one site) also covers the tie contacts under it with room to spare (tie Cont +-0.08 plus
  M1.c1 endcap 0.05 = +-0.13 < 0.24).
* The price is the rule the template names: the rail is wider than 0.3, so anything running parallel to
  it for more than 1 um must keep M1.e 0.22 instead of M1.b 0.18. The template never runs a wire
  there: track 1 (wire bottom 0.42 - 0.08 = 0.34, only 0.10 from the rail edge at 0.24) is not a
  routing track; only vertical S/D straps approach the rail.
* Check for the straps: an nMOS strap starts at `N_ACT_BOT + Cnt.c - M1.c1` = 0.50 + 0.07 - 0.05 =
  0.52, i.e. 0.28 from the VSS rail (>= 0.22); a pMOS strap ends at 4.50 - 0.07 + 0.05 = 4.48, 0.32
  from the VDD rail edge 4.80.

The PCells' `rail_w` parameter (`pcells/library.py`) may draw other widths, which the template deck refuses (R1):

| name | value | source |
|---|---|---|
| `SIGNAL_M1_BOT`, `SIGNAL_M1_TOP` | 0.52, 4.48 | the strap ends above |
| `RAIL_W_MIN` | 0.26 | Cont 0.16 + 2 x M1.c1 0.05: the rail still covers the tie contacts under it |
| `RAIL_W_MAX` | 0.60 | 2 x (min(0.52, 5.04 - 4.48) - `RAIL_SPACE`): the rail keeps M1.e from the nearest strap |

## 4. Kit rule values (copied, one per line)

| name | value | rule | text |
|---|---|---|---|
| `ACT_W` | 0.15 | Act.a | min Activ width |
| `ACT_S` | 0.21 | Act.b | min Activ space or notch |
| `ACT_EXT` | 0.23 | Act.c | min Activ drain/source extension |
| `GAT_L` | 0.13 | Gat.a (Gat.a1/a2) | min GatPoly width = 1.2 V NFET/PFET channel length |
| `GAT_S` | 0.18 | Gat.b | min GatPoly space |
| `GAT_ENDCAP` | 0.18 | Gat.c | min GatPoly extension over Activ (end cap) |
| `GAT_ACT_S` | 0.07 | Gat.d | min GatPoly space to Activ |
| `CNT` | 0.16 | Cnt.a | min and max Cont width |
| `CNT_S` | 0.18 | Cnt.b | min Cont space (Cnt.b1 0.20 only for arrays > 4x4, never drawn here) |
| `CNT_ACT_ENC` | 0.07 | Cnt.c | min Activ enclosure of Cont (0.05 inside DigiBnd, §8.1.2; the library does not use DigiBnd) |
| `CNT_GAT_ENC` | 0.07 | Cnt.d | min GatPoly enclosure of Cont |
| `CNT_GAT_ACT_S` | 0.14 | Cnt.e | min Cont on GatPoly space to Activ |
| `CNT_ACT_GAT_S` | 0.11 | Cnt.f | min Cont on Activ space to GatPoly |
| `M1_W`, `M1_S` | 0.16, 0.18 | M1.a, M1.b | Metal1 width, space |
| `M1_ENDCAP` | 0.05 | M1.c1 | Metal1 endcap enclosure of Cont |
| `M1_AREA` | 0.09 | M1.d | min Metal1 area (um^2) |
| `V1` | 0.19 | V1.a | min and max Via1 width |
| `V1_ENC`, `V1_ENDCAP` | 0.01, 0.05 | V1.c, V1.c1 | Metal1 enclosure of Via1, endcap |
| `M2_W`, `M2_S` | 0.20, 0.21 | Mn.a, Mn.b | Metal2 width, space |
| `M2_ENDCAP` | 0.05 | Mn.c1 / Vn.c1 | Metal2 endcap enclosure of Via1 |
| `M2_AREA` | 0.144 | Mn.d | min Metal2 area |
| `NW_ENC_PACT` | 0.31 | NW.c | NWell enclosure of P+Activ (thin oxide) |
| `NW_S_NACT` | 0.31 | NW.d | NWell space to external N+Activ |
| `NW_ENC_TIE` | 0.24 | NW.e | NWell enclosure of an NWell tie (N+Activ) |
| `PSD_ENC_PGATE` | 0.30 | pSD.i | pSD enclosure of PFET gate |
| `PSD_S_NGATE` | 0.30 | pSD.j | pSD space to NFET gate |
| `PSD_ENC_PACT` | 0.18 | pSD.c | pSD enclosure of P+Activ in NWell |
| `LU_MAX` | 20.0 | LU.a / LU.b (§7.2.2) | max space from any P+Activ in NWell to an nSD-NWell tie / any N+Activ in PWell to a pSD-PWell tie |

Also used, without a name of their own: pSD.c1 0.03 (pSD enclosure of P+Activ in PWell: the
substrate tie), pSD.d 0.18 / pSD.d1 0.03 (pSD space to N+Activ in PWell / NWell), pSD.a 0.31 and
pSD.k 0.25 (pSD width / area), Act.d 0.122 (Activ area).

## 5. Diffusion limits

nMOS Activ grows up from a fixed bottom, pMOS Activ grows down from a fixed top; both stop where a
gate contact on the innermost gate track would come too close.

| name | value | derivation |
|---|---|---|
| `W_MIN` | 0.30 | Cnt.a + 2*Cnt.c = 0.16 + 2*0.07: a contacted S/D column must hold one Cont across the diffusion width. (The kit allows 0.15, Act.a.) Note: in Python it evaluates to 0.30000000000000004; `pcells/library.py` rounds it for messages. |
| `N_ACT_BOT` | 0.50 | nMOS Activ bottom. Not a single rule; what it satisfies: the S/D strap starts at 0.52, 0.28 from the VSS rail (M1.e 0.22 would allow Activ from 0.44); GatPoly end cap bottom 0.50 - Gat.c 0.18 = 0.32 is 0.17 from the substrate tie Activ (top 0.15; Gat.d 0.07); the tie's pSD (top 0.18) is 0.32 from the N+Activ (pSD.d 0.18) and from the NFET gate (pSD.j 0.30). The last one is the tightest, so 0.50 is pSD.j + 0.18 + 0.02 margin. |
| `N_ACT_TOP_MAX` | 1.46 | track 4 (1.68) - Cont/2 (0.08) - Cnt.e (0.14): a gate contact on track 4 keeps Cnt.e from the nMOS Activ. The contact's GatPoly head (0.30 = Cnt.a + 2*Cnt.d) then is 1.68 - 0.15 - 1.46 = 0.07 = Gat.d from the Activ of another column: both rules meet exactly. |
| `P_ACT_BOT_MIN` | 3.16 | track 7 (2.94) + 0.08 + 0.14, the mirror image |
| `P_ACT_TOP` | 4.50 | pMOS Activ top. The pSD above it must enclose the PFET gate by pSD.i 0.30 (pSD top >= 4.80) and keep pSD.d1 0.03 from the NWell tie N+Activ (tie bottom 5.04 - 0.15 = 4.89, pSD top <= 4.86). So P_ACT_TOP <= 4.56; 4.50 leaves 0.06. |
| `WN_MAX` | 0.96 | 1.46 - 0.50 |
| `WP_MAX` | 1.34 | 4.50 - 3.16 |

The nMOS and pMOS rows are not symmetric about the row centre: the pMOS side gets 0.38 more because
pSD/NWell need nothing extra at the top (the NWell tie sits under the VDD rail), while the nMOS side
keeps 0.50 to the substrate tie's pSD.

## 6. Channel tracks, straps and pads

| name | value | derivation |
|---|---|---|
| `CHANNEL_TRACKS` | [3, 4, 5, 6, 7, 8] | Metal1 tracks for in-cell wiring = levels 0..5 (y 1.26 .. 3.36) |
| `GATE_LEVEL_MIN/MAX` | 1, 4 | gate contacts only on tracks 4..7: Cont on GatPoly must be Cnt.e 0.14 from Activ, and Cnt.j forbids Cont on GatPoly over Activ; tracks 3 and 8 lie over the diffusions |
| `N_STRAP_TOP_MAX` | 1.32 | top of an nMOS S/D strap: pad on track 4 reaches down to 1.68 - 0.16 = 1.52, minus M1.b 0.18 = 1.34; the template uses 1.32 (0.02 extra) |
| `N_STRAP_TOP_UNDER` | 0.92 | same where a level-0 wire (track 3) passes over the column: 1.26 - 0.16 - 0.18 |
| `P_STRAP_BOT_MIN` | 3.28 | pad on track 7: 2.94 + 0.16 + 0.18 |
| `P_STRAP_BOT_UNDER` | 3.70 | where a level-5 wire (track 8) passes: 3.36 + 0.16 + 0.18 |
| `STRAP_W` | 0.24 | S/D Metal1 strap: holds a Via1 (V1.a 0.19 + 2*V1.c 0.01 = 0.21); a 0.24 x 0.40 strap is 0.096 >= M1.d 0.09 |
| `PAD_W`, `PAD_H` | 0.30, 0.32 | Metal1 landing on a track for a gate contact or a Via1: 0.30 covers a Via1 with V1.c1 endcaps (0.19 + 2*0.05 = 0.29) and the gate contact (0.16 + 2*M1.c1 = 0.26); 0.30*0.32 = 0.096 >= M1.d 0.09 |

Spacings that follow (and that set the routing rules of `gatematrix`):

* Wires (0.16) on adjacent tracks: 0.42 - 0.16 = 0.26 >= M1.b.
* A pad (half height 0.16) next to a wire on the adjacent track: 0.42 - 0.16 - 0.08 = 0.18 = M1.b, legal.
* Two pads at the same column on adjacent tracks: 0.42 - 0.32 = 0.10 < M1.b. Hence the engine's
  constraint that two nets dropping at one column use levels at least two apart (0.84 - 0.32 = 0.52).
* Pads on adjacent columns: 0.48 - 0.30 = 0.18 = M1.b; strap next to pad: 0.48 - 0.12 - 0.15 = 0.21.

## 7. Wells and implant

| name | value | derivation |
|---|---|---|
| `WELL_EDGE` | 2.31 | lower edge of both NWell and pSD, one line for the whole row. Constraints, with nMOS Activ top <= 1.46 and pMOS Activ bottom >= 3.16: NW.d 0.31 -> edge >= 1.77; NW.c 0.31 -> edge <= 2.85; pSD.j 0.30 -> >= 1.76; pSD.i 0.30 -> <= 2.86; pSD.d 0.18 -> >= 1.64; pSD.c 0.18 -> <= 2.98. Feasible 1.77 .. 2.85; 2.31 is its middle (0.54 margin both ways), on the grid. |
| `NWELL_TOP` | 5.43 | NWell tie Activ top (5.04 + 0.15) + NW.e 0.24. In an FS pair the two rows' NWells overlap across the shared VDD rail and merge. |
| `PSD_TOP` | 4.86 | the largest legal value: NWell tie bottom 4.89 - pSD.d1 0.03 (and >= 4.80 by pSD.i, >= 4.68 by pSD.c). The comment in `template.py` "P_ACT_TOP + pSD.i" would give 4.80; the value 4.86 is the pSD.d1 limit. |

The NWell and pSD are drawn over the full cell width in every cell (fill cells included), so they
are continuous along a row; NW.a 0.62 (NWell height 3.12) and pSD.a 0.31 hold trivially.

## 8. Device column grid: the half pitch and the full pitch

The engine (`pcells/gatematrix.py`) carries two pitches, chosen per cell by the cell table's `pitch` key:
**half** for the row cells (`cells/celltable.py`: 19 of the 23 core and tie cells; the tap and the fills have no
columns; `nt_mux2_1`, `nt_mux2_2`, `nt_fapass_1`, `nt_fapass_2` stay at the full pitch until their recipes route
at the half one) and **full** for the 4-2 compressors (`compressors/rows.py`, recipes in `compressors/recipes.py`),
which keep one column per Metal2 track until a later issue moves them (a row without the key is full pitch).

![nt_nand2_1 and nt_xor2_1 at the half pitch](img/halfpitch.png)

*`nt_nand2_1` (4 sites) and `nt_xor2_1` (8 sites) at the half pitch. Ticks above the row: Metal2 tracks
x = k*0.48; ticks below: the device columns (0.255 apart, 0.31 between series gates); long lines: cell edges.
Every pin has a Via1 landing on a track (the output's Metal2 runs on its track). Made by
`python3 docs/make_pictures.py --halfpitch build/gds/nibbletree.gds`.*

### Half pitch (row cells)

| name | value | derivation |
|---|---|---|
| `COL_PITCH` | 0.255 | gate centre to S/D contact centre: Gat.a/2 + Cnt.f + Cnt.a/2 = 0.065 + 0.11 + 0.08. The contacted gate pitch (gate, contact, gate) is Gat.a + 2 Cnt.f + Cnt.a = 0.51, i.e. 0.255 a column. |
| `FIRST_COL_X` | 0.255 | first contact centre from the cell edge: Act.b/2 + Cnt.c + Cnt.a/2 = 0.105 + 0.07 + 0.08. Activ stops 0.105 from the edge, so two abutted (or mirrored) cells keep Act.b 0.21 between their Activ. The last contact keeps the same distance from the right edge before the width is rounded up to whole sites (`template.sites_up`). |
| `SERIES_PITCH` | 0.31 | two gates with an uncontacted diffusion between them: Gat.a + Gat.b. |
| `BREAK_PITCH` | 0.51 | contact to contact across a diffusion break (a `GAP` column): Act.b + 2 Cnt.c + Cnt.a, i.e. two columns. |
| `HEAD` | 0.30 | GatPoly head of a gate contact: Cnt.a + 2 Cnt.d. |
| `HEAD_SHIFT` | 0.085 | an offset head sits flush with the gate edge away from a series neighbour: (0.30 - 0.13)/2. Two series gates with heads moved apart keep 0.31 (0.065 + 0.065 + Gat.b); a gate with series neighbours on both sides keeps its head centred and the pitch opens to 0.15 + 0.065 + Gat.b = 0.395 on each side. Heads facing each other across a contact open that pitch the same way (Gat.b is checked on the diagonal too). |
| `WIRE_W` | 0.16 | channel wire = M1.a; a gate Cont on it needs no pad (M1.c 0, the wire runs M1.c1 0.05 past it: `CNT_LAND_L` 0.26) |
| `V1_LAND_L` x `V1_LAND_W` | 0.29 x 0.21 | the smaller Via1 landing on a channel wire: V1.a + 2 V1.c1 along, V1.a + 2 V1.c across. Landings on neighbouring levels (0.42 apart) keep 0.21 >= M1.b; the former 0.30 x 0.32 pads needed 0.48 columns. |
| `M2_COL_S` | 0.41 | centre to centre of two vertical Metal2 lines: Mn.a + Mn.b. |
| `M1_WIRE_MIN_L`, `M2_MIN_L` | 0.565, 0.72 | shortest channel wire and Metal2 line: M1.d / M1.a and Mn.d / Mn.a, up to the grid. |

How a half-pitch cell is drawn (`gatematrix.build_half`):

* **Columns** (`half_x`): each column stands as close to the ones before it as the rules above allow;
  uncontacted series nodes sit half way between their gates; two columns that may both carry Metal2 keep 0.41.
* **Wires**: as before, channel levels 0..5 (tracks 3..8), gate contacts on levels 1..4; two wires of different
  nets on one level keep M1.b between their x extents (at 0.255 a column, neighbouring columns cannot share a
  level). A net on the S/D contacts of one row prefers the level over its own diffusion (level 0 over the nMOS,
  5 over the pMOS): its straps reach the wire on Metal1, so it needs no Metal2.
* **Pin access**: columns are no longer on Metal2 tracks, so every signal pin gets a track of its own, x = k*0.48
  strictly inside the cell: each of its wires (its n-row contacts, its p-row contacts, its gates) reaches the
  track with a Via1 landing there, and a pin with more than one wire has its own Metal2 on the track joining
  them (an output: level 0 to level 5). Pins are the wires and landings (Metal1) and that Metal2, so the
  template deck's R2 finds a landing centred on a track in each. Metal2 of every other net (drops at S/D
  columns, jumps) keeps 0.41 from a pin's track over its Metal2, or -- a pin with one wire -- from the landing
  to the top or to the bottom cell edge, so the router reaches every pin along its track
  (`check_pin_access`). A pin's aliases meet on its track, so recipe jumps of pin nets are dropped.
* **Search by count**: pin tracks nearest the pin first (`PIN_TRACK_TRIES` 300 choices), a few channel-level
  assignments per choice (`PLANS_PER_TRACKS` 40), `BUILD_TRIES` 4000 drawn layouts in all; the first layout
  that passes every check is kept, else `GeometryError` with the last reason.
* **Own rule checks** (`check_rules`, on every drawn cell; `GeometryError` names the nearest column and the
  rule): Gat.b (diagonals between moved heads included), Cnt.b, Cnt.c (a 0.96 nMOS holds two contacts, bottoms
  0.57 and 0.91), Cnt.d, Cnt.e, Cnt.f, Act.b (also half of it to the cell edge), M1.a, M1.b (Via1 landings,
  gate contacts, straps), M1.c1 of every Cont, V1.c/V1.c1 and Mn.c/Mn.c1 around every Via1, Mn.a, Mn.b,
  M1.d, Mn.d, and half of Gat.b, M1.b, Mn.b to the cell edge. Each is tested just past its rule and at it in
  `tests/test_halfpitch.py`.
* **Row ends need a neighbour.** With Activ 0.105 from the edge, a half-pitch cell meets NW.c (NWell over pMOS
  Activ, 0.31) and pSD.c (0.18) only through the NWell and pSD of the cell beside it, which every abutted cell,
  tap and fill draws over the full width. At an open row end nothing does, so the ORFS platform stands a tap at
  both ends of every row (`demo/platform/tapcell.tcl`, `-endcap_master nt_tap`). Without it the routed
  multiplier showed one NW.c and one pSD.c marker at a row start (kit DRC, `make demo`). The library check places
  every cell between taps and in abutted rows, so it does not see an open row end.

### Full pitch (compressors)

| name | value | derivation |
|---|---|---|
| `COL_PITCH_FULL` | 0.48 | one device column (S/D contact column or gate) per Metal2 track. The binding rule: two Metal1 pads on neighbouring columns, 0.30 + M1.b 0.18 = 0.48. |
| `FIRST_COL_X_FULL` | 0.48 | first column one site in, last column one site before the right edge (`cell_width(n) = (n+1)*0.48`). Activ then ends 0.48 - 0.08 - 0.07 = 0.33 from the cell edge, so two abutting cells keep 0.66 >= Act.b 0.21, and all columns stay on Metal2 tracks. |

What one column of pitch 0.48 gives (S/D column to gate column):

* Cont on Activ to GatPoly: 0.48 - 0.08 - 0.065 = 0.335 >= Cnt.f 0.11.
* Activ extension beyond the outermost gate: 0.48 - 0.065 + 0.15 = 0.565 >= Act.c 0.23.
* Gates of one diffusion run have an S/D column (contacted or `~` uncontacted) between them:
  0.96 - 0.13 = 0.83 >= Gat.b, and their 0.30 contact heads are 0.66 apart.
* A `GAP` column (diffusion break) leaves 0.96 - 2*0.15 = 0.66 >= Act.b between the runs.
* Metal2 drops (0.20) on neighbouring columns: 0.28 >= Mn.b 0.21.

## 9. Ties and tap pitch

| name | value | derivation |
|---|---|---|
| `TIE_H` | 0.30 | tie Activ height, centred on its rail (so it lies under the rail's Metal1). Act.a 0.15, Cont + 2*Cnt.c = 0.30. |
| `TAP_SITES` | 2 | tap width 0.96: the tie Activ spans x = 0.24 .. 0.72 (NW.e 0.24 from the cell edges, so NW.e holds at the end of a row too): 0.48 x 0.30 = 0.144 >= Act.d 0.122, one Cont. The substrate tie gets a pSD patch 0.96 x 0.36 (y = +-0.18: pSD.c1 0.03 enclosure, pSD.a 0.31, pSD.k: 0.35 >= 0.25). |
| `TAP_PITCH_MAX_SITES` | 62 | int(2 * (LU_MAX - ROW_HEIGHT) / 0.48) = int(29.92 / 0.48) |
| `TAP_PITCH_MAX` | 29.76 | 62 * 0.48 |

LU.a / LU.b: every P+Activ in NWell must be within 20 of an NWell tie, every N+Activ in PWell within
20 of a substrate tie. With taps at pitch P, the farthest Activ point is at most P/2 away horizontally
and less than one row height (5.04) vertically from the nearest tie of its own row; the template
adds the two (a Manhattan bound, larger than the Euclidean distance DRC measures), so
P/2 + 5.04 <= 20 gives P <= 29.92 -> 62 whole sites. The placement scripts count the pitch from tap
to tap (`verification/drc/arrays.py`). Note that the kit deck checks LU rules only when latch-up
checking is switched on (§7.2: "Latch-up rules are not checked by default"), so this pitch is a
design guarantee, not something the default DRC run verifies.

Cells wider than one tap stretch (`TAP_PITCH_MAX` less a tap, 28.80; today the 4-2 compressors
nt_c42cfa_1, nt_c42xm3_1, nt_c42x2_1) carry ties of the tap primitive inside (`cells/build.inner_tie_x`,
`draw_ties`): the same 0.48 x 0.30 tie Activ, contacts and pSD patch as nt_tap, evenly spaced on the site
grid so that no stretch between ties exceeds a tap stretch. They may stand at any x because the template
keeps every device Activ, gate and implant edge clear of the rail bands (`N_ACT_BOT`, `PSD_TOP`). The
template deck's R5 checks them (tests/test_template_deck.py takes one out and R5 fails). A placer that
puts tap cells at fixed positions every `TAP_PITCH_MAX` leaves at most 28.80 between them, where these
cells do not fit: a flow using them must place taps around them (inside their own span they need none).
The demo does so in `demo/platform/tapcell.tcl`: any instance wider than the gap is placed FIRM before
`tapcell` (at the nearest site-aligned row position to a quick global placement, a full tap pitch clear
of the core edge and of other wide cells), and a tap abuts each of its sides; `run_demo.py` stage `fit`
checks placement and R5 on the placed block for every topology.

## 10. Layers

`LAYERS` are the kit layer/datatype numbers (rules §2 layer table, `sg13g2.lyp`): Activ 1/0,
GatPoly 5/0, Cont 6/0, Metal1 8/0 (pin 8/2, text 8/25), Via1 19/0, Metal2 10/0 (pin 10/2, text 10/25),
NWell 31/0, pSD 14/0, prBoundary 189/4.

## Regenerating the pictures

    python3 docs/make_pictures.py            # builds build/gds, build/pictures/row.gds, then docs/img/*.png
    python3 docs/make_pictures.py --halfpitch build/gds/nibbletree.gds   # docs/img/halfpitch.png

It runs `cells/build.py`, composes the two-row placement with `klayout.db`, and calls
`klayout -zz -r docs/make_pictures.py` to render with `pya.LayoutView` and the kit
`sg13g2.lyp`. Every PNG is checked to stay below 150 kB.
