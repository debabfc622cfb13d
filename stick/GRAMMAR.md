# Stick diagram grammar

One `.stick` text file per cell, one statement per line, `#` starts a comment.
`python3 -m stick.compile CELL.stick OUT.mag [CELL.toml]` turns it into a Magic `.mag`
(sky130A, `magscale 1 2`). The same input gives the same bytes. Any fault gives
`error: FILE:LINE: message`, exit code 1, and no output file. The cell's
description (`CELL.toml` beside the stick file unless given) must declare the
same signal pins with the same directions.

## Grid
- Horizontal positions are **slots**: whole numbers, slot `s` is at `s × 0.23 um`
  (half a 0.46 um site), or **columns**: a name declared with `column`, at a
  position in um on the 0.005 um grid, for cells packed tighter than the slot
  grid allows (contacts 0.21 um from gates). Anything else is an error.
- Vertical positions are **levels**: a name declared with `level`, a row name
  (the row's contact line), or a rail: `VGND` at 0 and `VPWR` at 2.72 um, and
  in a double-height cell `VGND_TOP` at 5.44 um.
  Level heights are in um on the 0.005 um grid.
- Sizes are not written: the compiler draws every shape at the rule size
  (0.15 um gates unless a gate says `l`, 0.17 um contacts and li1 straps, 0.14 um met1 straps, 0.13 um
  poly end caps, 0.04/0.08 um enclosures). The stick file says only where.

## Double height
`cell NAME sites N rows 2` makes a 5.44 um cell on the `ec_dbl` site
(tech/ec_sites.lef): VGND rails on the bottom and top edges, VPWR in the middle,
one n-well across the middle. Its device rows form two tiers: the lower tier
as in a single-height cell (n row near VGND, p row below VPWR), the upper tier
its mirror image (p row above VPWR, n row near VGND_TOP). Straps of either tier
are written the same way; li1 and met1 stop at the rails, so nets cross between
tiers in poly: a gate that lists the p rows of both tiers is one piece through
the middle. A clocked stack that puts CK on its nfet and CKB on its pfet names
the rows of each piece:

    gate a  CK  n1        # the lower nfet of column a
    gate a  CKB p1 p2     # both pfets of column a, one piece across VPWR
    gate a  CK  n2        # the upper nfet
    bridge a b BR CK thin # a poly strip joining two gate pieces of one net

Example (ec_dff_c2mos_1.stick): `column a 1.35`, `row p2 pfet_01v8_hvt w 0.42 y 3.165`,
`li VGND K2,n2 K2,VGND_TOP`.

## Statements
| statement | meaning |
|---|---|
| `cell NAME sites N [rows 2]` | cell name and width in 0.46 um sites; height 2.72 um, or 5.44 um with `rows 2` |
| `column NAME X` | a named horizontal position in um |
| `inputs A B ...` / `outputs Y ...` | signal pins; each must be placed with `pin` |
| `level NAME Y` | a named height in um |
| `row NAME DEVICE w W y Y` | a device row: `nfet_01v8` or `pfet_01v8_hvt`, width W um, centre Y um. Devices are drawn as Magic's standard-cell types (`scnfet`, `scpfethvt`), which allow W down to 0.36 um under `areaid.standardc` |
| `diff ROW FROM TO` | a diffusion strip in ROW from slot FROM to slot TO (its ends carry contacts) |
| `gate SLOT NET [ROW ...] [l LENGTH]` | a poly gate through every row, or through the rows named and on to its own poly contacts and bridges at that position; a transistor where it crosses a strip. Two gates may share a position when they share no row. `l`: a gate length in um above the rule's 0.15 (an even number of grid steps); the contacts beside it must be placed that much further off |
| `cont ROW SLOT NET [h\|v]` | a diffusion contact; its li1 pad is 0.33 um long horizontally (`h`) or vertically (`v`, default) |
| `pcont SLOT LEVEL NET [left\|right\|DX] [wide] [v]` | a poly contact on a gate or bridge, optionally nudged 0.02 um left or right or by DX um (at most 0.04); its poly pad is 0.27 x 0.33 um (`wide`: 0.33 x 0.27), its li1 pad 0.33 x 0.17 um (`v`: 0.17 x 0.33) |
| `bridge FROM TO LEVEL NET [thin]` | a poly strip joining gates of NET at FROM and TO, as tall as a poly contact pad, or 0.15 um (`thin`) |
| `li NET P P ...` / `m1 NET P P ...` | a li1 / met1 strap through points `SLOT,LEVEL`, straight segments only |
| `via NET SLOT,LEVEL` | an mcon (li1 to met1) with its met1 pad |
| `pin NAME SLOT,LEVEL` | the pin label, on li1 of net NAME |

Every cell also gets, without being asked: li1 and met1 rails (VGND, VPWR, and
the top VGND of a double-height cell) with an mcon per site, the n-well (VPB)
and p-well (VNB), port labels numbered in the cell's one port order (inputs,
VGND VNB VPB VPWR, outputs: `common/description.py` `port_order`, in the
description's pin order where there is one; a label on every rail),
and `FIXED_BBOX`/`LEFsite` (`unithd` or `ec_dbl`) properties.

## Checks made while compiling
- unknown token, wrong argument count, a number that is not a number;
- slots, columns and levels off their grids; an unknown device, row, level or option;
- a gate length under 0.15 um or an odd number of 0.005 um grid steps;
- a row width that is an odd number of 0.005 um grid steps (a row is centred on its
  level, so it cannot be drawn that wide) or not above 0;
- a description whose supplies are not named VGND VNB VPB VPWR (the names the
  compiler draws);
- a cell taller than 2 rows, a row outside the cell, a nudge over 0.04 um;
- a gate that crosses no diffusion, or a row it does not name; two gates in one
  row at one position; a contact on a gate or off its strip;
- a strap that reaches nothing of its own net (one end may be a bare pad);
- a contact that reaches no li1 strap or via, a via that reaches no li1;
- two nets touching on poly, li1 or met1 (a short);
- a declared pin never placed, or a pin not on li1 of its own net;
- a pin that the cell's description lacks or gives another direction, or a description pin missing here;
- a height (rows) other than the description's.
- a cell narrower than the floor of its device rows (`stick/floor.py`: the least
  width the kit's rules allow for the contacts and gates along each strip).

DRC, LVS and the extracted simulation remain the judges of the layout; these
checks only catch drawing mistakes early and point at the line.
