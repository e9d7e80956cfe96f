# Layout

One short Magic Tcl script per drawn block, run headless from the project root:

    make layout          # every layout/CELL.tcl -> build/layout/CELL.gds (log: build/layout/CELL.log)
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/trim_array.tcl
    signoff extract signoff/trim_array.toml trim_array   # LVS match + build/extracted/trim_array.spice, seconds
    signoff run signoff/trim_array.toml                  # DRC (KLayout, Magic), LVS, the block's row, fault 3
    $PYTHON_EXE docs/layout_png.py trim_array            # docs/img/layout_trim_array.png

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
