# Layout

One short Magic Tcl script per drawn block, run headless from the project root:

    make layout          # every layout/CELL.tcl -> build/layout/CELL.gds (log: build/layout/CELL.log)
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/trim_array.tcl
    signoff extract signoff/trim_array.toml trim_array   # LVS match + build/extracted/trim_array.spice, seconds
    signoff run signoff/trim_array.toml                  # DRC (KLayout, Magic), LVS, the block's row, fault 3
    $PYTHON_EXE docs/layout_png.py trim_array            # docs/img/layout_trim_array.png

Each script stands alone: the architecture asks for no generator library of the project's, so
the few helper procedures (snapping to the grid, drawing a track, a via, a tap) are repeated in
each script rather than shared.

A script prints the cell's size and its Magic DRC count; `make layout` fails if no GDS was
written (a Tcl error stops the script before `gds write`). GDS is never committed.

## How a script is built (trim_array.tcl as the model)

- **Sizes first**, as constants naming the schematic (`xschem/CELL.sch`, netlist
  `build/xschem/CELL.spice`): one line a device type. A size change is a one-line edit.
- **Device cells from the kit's generators**, one cell per size:
  `sky130::sky130_fd_pr__<type>_defaults`, then `w l nf=1 guard=0 botc=0`, then `_draw`
  inside a fresh `load CELLNAME` cell; the top cell places them with `getcell NAME child 0 0`
  at the device's origin. `_draw` always draws at (0, 0): it resets the box.
- **Wires drawn by the script, no router:** every drain and source stripe runs straight down on
  metal1 to a metal2 track in the channel below its row, every gate contact straight up to a
  track in the channel above. A channel's tracks are ordered: nets coming down first, gate nets
  below them, so down and up runs never meet. Metal3 spines on the right join a net's tracks
  across channels (via2 only on the net's own track).
- **Ports**: `label NAME c metal3` on the net's spine, then `port make`, in the top cell. Every
  port needs metal in the top cell (vdd vss pg pc trim0..trim4 ib for trim_array).

## Matching rules used (trim_array)

- Units: a 5 x 11 map (`MAP`) of B (base) and 0-4 (bit K), point-symmetric about the centre, so
  every group's centroid is the array's centre; bit 0's single unit sits at the centre. The
  script checks the symmetry and each group's count against BASE and 2^K before drawing.
- Dummies: four inside the map (it has 55 places for 51 units) and a full ring of unit-size
  dummies around it; a dummy's gate, drain and source are tied on metal1 in its cell and run to
  vdd (netgen drops them as shorted devices).
- Every unit is one finger of the schematic's W and L, all in one n-well with the same
  neighbourhood pitch; cascodes (one finger per schematic unit) and switches sit beside, grouped by bit.
- Well taps: a tap cell at both ends of each row section, and an n-tap strip (li only) in each
  channel between PMOS rows, so no p-diffusion is 15 um from a tap.

## Traps met

- **Grid.** Magic's grid is 5 nm. The generator centres the device on its origin, so W/2 and
  L/2 must land on it: W=3.245 is drawn as 3.25 (extracted W=3.25, +0.15 %; LVS allows 1 %).
  Device origins, row lines and tracks are put on a 10 nm grid (`on10`); a row line on 2.5 nm
  gave 1-unit via slivers ("Via1 width < 0.26").
- **Tcl integer division**: `$l/2` with l=5 is 2. Write `/2.0`.
- **botc=0 shifts the device**: the generator centres the device on its extent, so with only a
  top gate contact the channel sits 0.18 um (pfet) / 0.155 um (nfet) below the cell's origin.
  The script measures this offset from the drawn diffusion contacts (`DY`) instead of assuming it.
- **Touch metal1 only in its rim**: a wire painted in the parent over a device's mcon area
  produced metal1 spacing slivers in the hierarchical check; runs start 0.02 um inside the
  stripe's or gate contact's metal1 rim, short of the contact.
- **Paint order**: tracks and wires first, vias last.
- **A tap cell must be legal alone**: an n-tap cell without its own n-well passed Magic's
  check in memory and failed it (n-well width, spacing, tap overlap) when read back from the GDS.
- **LU.3** (Magic's full rules, not its default check in the script): p-diffusion farther than
  15 um from an n-tap. Taps only at the row ends gave 112 errors on the 80 um unit rows.
- LVS: devices drawn one finger each match the schematic's `mult`/`m` after parallel merging;
  shorted dummies are dropped; an unconnected gate shows up as "port pg lacks N gates" and as
  many more nets in the layout than in the schematic.

## Figures (signoff run signoff/trim_array.toml, extraction)

trim_array: 134 x 91 um, trim_array.area_um2 = 12203, trim_array.wiring_fF = 1847 (sum over all
nets; pg 204 fF, ib 133 fF, pc 87 fF, vdd 1222 fF).

## mirror_tree

    signoff extract signoff/mirror_tree.toml mirror_tree
    signoff run signoff/mirror_tree.toml                 # DRC (KLayout, Magic), LVS, tree_ratio_err
    $PYTHON_EXE docs/layout_png.py mirror_tree           # docs/img/layout_mirror_tree.png

Built as trim_array.tcl, with two tables at the top: `DEVICES` (every device of the
schematic: type, W, L, nf, m, D G S B) and `ROWS` (each row a list of tokens: a device name
is one finger of it, `d:DEV` a dummy of DEV's finger size, `T` a tap, `W=NET` starts an n-well
island on NET, `|` a gap between islands; a resistor row names RSEG segments and `rd` dummy
stripes). A device of W and nf is drawn as nf one-finger devices of W/nf; the script checks that
every device has nf x m fingers, that every resistor's stripes add up to its L, and that a PMOS
sits in a well on its body net. Adding a device is one table line and its name in a row.
The schematic's wire-load capacitors (CW*) are dropped for LVS by `make lvsnets`
(build/xschem/mirror_tree.lvs.spice) until the schematic loses them.

Matching used:
- Each mirror group is mirror-symmetric about its centre (1-D common centroid), dummies at
  both ends: the ib group `d MS0 MS2 T MS5 MS0 d`; the vbp diode and its copies `d MP2 MP3 MP4
  MP2 T MP2 MP4 MP3 d`; the vbn diode and its copies `d MS3 MS7 MS3 T MS6 MS7 d`; the input and
  vbp-pull cascodes `d MC0 MC2 MC0 MC0 MC2 MC0 d`; the follower pair `d MQ1 MQ2 MQ2 MQ1 d` and
  load `d MQ3 T MQ4 d`; MR `d MR MR d`. A tap sits at a group's centre where the row is long
  (LU.2, below). MQT (2 Iu, follower tail, L=2) has its own row of 8 fingers.
- PMOS on another body than vdd get their own n-well island tied to it (MQ1/MQ2 on qs, MR on
  a6), 1.6 um from the next island; dummies in an island are tied to its net.
- res_high_po as 10 um stripes (the generator's 0.35 um stripe at its own 0.83 um pitch) in
  series, ends joined on metal1 above or below the heads; two rows of 61-62 stripes with a
  dummy stripe (both ends on vss) at each end. RM1 and RM2 are each split over both rows and
  cross (row A: RT, RM1a 27, RM2a 25; row B: RM2b 24, RM1b 27, ROFF), so the divider's halves
  share a centroid. The generator has no dummy option.
- MCV (10 x 20/20) and MTC (16/16) in three rows at the bottom with a p-tap between every two;
  these rows run on under the metal3 spines (only vss, vcm and tn reach them).

Traps met:
- **LU.2** (Magic's full rules): n-diffusion farther than 15 um from a p-tap. Six 8.58 um wide
  L=8 devices between two end taps gave 10 errors; a tap at each group's centre cleared them.
  The script's own `drc check` reported 0 (default style, as LU.3 in trim_array).
- **Minimum-length device** (MSW, L=0.15): its stripes are 0.44 um apart, so a 0.38 um via
  pad beside the neighbour's 0.23 um run would leave 0.105 um of metal1; runs are 0.17 um wide here.
- **A wide row under the spines**: a track must reach from its leftmost terminal to the spine or
  to its rightmost terminal, whichever is farther.
- **Bench on the loads' own devices**: copies of the OTA's vbp devices at fixed sizes went stale
  when the OTA's vbp devices went to L=4 (the row read 22.8 % at ss_cold; 4.4 % on the OTA's own
  devices, both extracted). The bench reads the OTA's and CMFB's devices by name
  (`@m.xota1.xmtp.msky130_fd_pr__pfet_01v8_lvt[id]`): they are the deck's cells, not the
  extracted block, so their names hold.

Figures (signoff run signoff/mirror_tree.toml, extraction): 88.4 x 216.6 um,
mirror_tree.area_um2 = 19274, mirror_tree.wiring_fF = 1397 (sum over all nets; vss 700, vdd 355,
vcm 179, vbp 94, tn 79, ib 69, vbn 59, vbnc 55, vbpc 43 fF). tree_ratio_err (largest error of OTA
tail, top-source, CMFB-tail and sink currents against 2 ib, ib, ib/2, ib; max 10 %): 2.45 / 4.44 /
2.53 % extracted, 2.41 / 5.30 / 3.25 % schematic (tt / ss_cold / ff_hot). MP2 drawn 1.5 x wide
would read 34.8 % (schematic, tt).

## bias_core

`layout/bias_core.tcl` follows trim_array's model (rows of generator cells, metal1 runs to
metal2 tracks in the channels, metal3 spines on the right) with a device table
(`DEVICES`: the schematic's 55 devices as name, type, W, L, nf, m, D G S B; `m` gathers
PK1-PK8, UD1-UD16, UR1-UR2, MN1A-D, MNT1-2) and a row map (`ROWS`) of tokens: `W=NET` opens
an n-well island on NET, `N`/`P` an n-/p-tap, `|` a gap, `d:DEV` a dummy of DEV's finger,
`RES` the resistor string, `rd` a dummy stripe, `>` a row aligned to the right end. The
script checks every device's finger count and every resistor's drawn length against the
table, and that each PMOS sits in an island on its body net, before drawing.

- **K array**: P1 and PK1-PK8 (pfet_01v8_lvt 16/1, four one-finger devices each) in a 3 x 3
  of islands, P1 at the centre; every island is identical (tap, dummy finger, the unit's four
  fingers, dummy finger, tap), P1's on vdd, each K unit's on nr, and a ring of 16 dummy
  islands (on vdd) surrounds them, so the nine units see the same well edges and neighbours.
- **pg diode and pc replica**: UD1-UD16 and UR1-UR2 (W=3.245 drawn 3.25) in a 3 x 6 map in
  one vdd well, point-symmetric with UR at the centre, a dummy column at each end and a dummy
  row above and below; taps every four units (LU.3).
- **R1-R4**: 16 res_high_po stripes of 56.25 um (kit PCell, w = 1, four a resistor) in one
  serpentine, a dummy stripe at each end (heads on vss), standing as a column beside the
  trim-unit copies (`COLUMN`, `COLROWS`): its heads rise to the channel above the first of
  those rows, its feet to the channel below the last.
- **NMOS mirror**: MN2, MN1A-D, MNT1-2 (nfet 8/16) in a 3 x 3, MN2 at the centre, MN1 at the
  corners, MNT above and below MN2, dummies beside MN2 and at both ends of each row; a p-tap
  between every two devices (the 16.6 um long devices need one within 15 um).
- **Start-up devices** (PMS PQ PI PS; MND MNM NI) at the right end of two short rows next to
  the spines, so x, ym and xb stay short; these nets come first after the ports in the track
  and spine order.
- Labels: every named net on its spine (pp nr ng pk dk k1 pr n1d nt x ym xb as well as the
  six ports vdd vss pg pc su_leg su_core, which are made ports).

Traps met here:
- **Release-node capacitance (design review F5).** The first placement put the start-up
  devices in a row next to the 75 um stripes: their runs were ~40 um of metal1 and x, ym, xb
  carried 72, 60 and 56 fF. At ss_cold the extracted core did not start within the 40 us run
  (ib 2e-6 uA; x sat at 0.60 V, ym 0.42 V, the leg off). Moved to two short rows at the right
  end: 21, 17, 18 fF, and the core starts at every corner.
- **Head resistance of split stripes**: each res_high_po carries one head (~0.3 kohm) and
  0.25 um of extra body in the kit model, so 16 stripes for 4 resistors add ~1.5 % to R; the
  extracted bias current is 1.5-2.2 % below the schematic's (LVS compares summed lengths only).
- **MNPC** (16/1) is drawn as two fingers of 8 (`DRAWNF`), so its row is as tall as MNTC's.

Figures (signoff run signoff/bias_core.toml, extraction): bias_core 105.4 x 140.2 um,
bias_core.area_um2 = 14667, bias_core.wiring_fF = 1013 (sum over all nets; vdd 432 fF,
vss 606, nr 188, dk 126, pp 122, ng 111, pg 108, pk 38, su_core 29, pc 25, x 21, xb 18,
ym 17 fF; a coupling capacitor counts on both its nets). Row bias_current (bias_block.ib_ua,
2.25-4.25 uA), extracted / schematic (`signoff sim signoff/bias_core.toml bias_block
--corner C [--schematic]`): tt 3.041 / 3.099, ss_cold 2.417 / 2.453, ff_hot 3.858 / 3.943 uA;
settle_us 11.05 / 10.87, 13.92 / 11.99, 10.85 / 10.80.
