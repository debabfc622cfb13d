# Stick diagram grammar

One `.stick` text file per cell, one statement per line, `#` starts a comment.
`python3 -m stick.compile CELL.stick OUT.mag [CELL.toml]` turns it into a Magic `.mag`
(sky130A, `magscale 1 2`). The same input gives the same bytes. Any fault gives
`error: FILE:LINE: message`, exit code 1, and no output file. The cell's
description (`CELL.toml` beside the stick file unless given) must declare the
same signal pins with the same directions.

## Grid
- Horizontal positions are **slots**: whole numbers, slot `s` is at `s × 0.23 um`
  (half a 0.46 um site). A gate, contact or strap point off this grid is an error.
- Vertical positions are **levels**: a name declared with `level`, a row name
  (the row's contact line), or a rail (`VGND` at 0, `VPWR` at 2.72 um).
  Level heights are in um on the 0.005 um grid.
- Sizes are not written: the compiler draws every shape at the rule size
  (0.15 um gates, 0.17 um contacts and li1 straps, 0.14 um met1 straps, 0.13 um
  poly end caps, 0.04/0.08 um enclosures). The stick file says only where.

## Statements
| statement | meaning |
|---|---|
| `cell NAME sites N` | cell name and width in 0.46 um sites; height is 2.72 um |
| `inputs A B ...` / `outputs Y ...` | signal pins; each must be placed with `pin` |
| `level NAME Y` | a named height in um |
| `row NAME DEVICE w W y Y` | a device row: `nfet_01v8` or `pfet_01v8_hvt`, width W um, centre Y um. Devices are drawn as Magic's standard-cell types (`scnfet`, `scpfethvt`), which allow W down to 0.36 um under `areaid.standardc` |
| `diff ROW FROM TO` | a diffusion strip in ROW from slot FROM to slot TO (its ends carry contacts) |
| `gate SLOT NET` | a poly gate column through every row; a transistor where it crosses a strip |
| `cont ROW SLOT NET [h\|v]` | a diffusion contact; its li1 pad is 0.33 um long horizontally (`h`) or vertically (`v`, default) |
| `pcont SLOT LEVEL NET [left\|right]` | a poly contact on a gate column or bridge, optionally nudged 0.02 um |
| `bridge FROM TO LEVEL NET` | a poly strip joining the gate columns at FROM and TO |
| `li NET P P ...` / `m1 NET P P ...` | a li1 / met1 strap through points `SLOT,LEVEL`, straight segments only |
| `via NET SLOT,LEVEL` | an mcon (li1 to met1) with its met1 pad |
| `pin NAME SLOT,LEVEL` | the pin label, on li1 of net NAME |

Every cell also gets, without being asked: li1 and met1 rails (VGND, VPWR) with
an mcon per site, the n-well (VPB) and p-well (VNB), port labels numbered in
name order, and `FIXED_BBOX`/`LEFsite unithd` properties.

## Checks made while compiling
- unknown token, wrong argument count, a number that is not a number;
- slots and levels off their grids; an unknown device, row or level;
- a gate that crosses no diffusion, a contact on a gate or off its strip;
- a strap that reaches nothing of its own net (one end may be a bare pad);
- a contact or via that connects to nothing;
- two nets touching on poly, li1 or met1 (a short);
- a declared pin never placed, or a pin not on li1 of its own net;
- a pin that the cell's description lacks or gives another direction, or a description pin missing here.

DRC, LVS and the extracted simulation remain the judges of the layout; these
checks only catch drawing mistakes early and point at the line.
