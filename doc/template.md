# Row template

Every cell of cecasc is drawn on one row template. Its numbers are written
once, in `tech/template.tcl`, which the assembler reads. This page explains
each choice. Where a number came from the layout rather than from the plan,
the reason is given.

## Row and site

cecasc cells abut each other only. The n-well edge, the rail contacts and the
tap implants differ from those of the sky130hs platform's cells, and a
mixed row fails the kit's deck, so the block flow places no platform cell.

| item | value | reason |
|---|---|---|
| row height | 3.33 um | nine met1 tracks of the sky130hs platform at a 0.37 um pitch, from y = 0.185 um |
| site | `cecasc`, 0.48 um by 3.33 um, `SYMMETRY Y` | one li1 and met2 track of the platform per site |
| cell width | a whole number of sites | cells abut on the site grid |
| origin | lower-left corner at (0, 0) | the LEF's `ORIGIN 0 0` |

`lef/cecasc_site.lef` is written from these numbers by `gen/site_lef.tcl`.

## Supplies and wells

The met1 rails `VGND` and `VPWR` are 0.60 um wide per row, and each cell
draws its 0.30 um half inside its box across the full width. Rail contacts
keep 0.095 um from the row edge, so that the cuts of the mirrored row stay
0.19 um away.

The n-well starts at `nwell_bottom` and runs to the top edge. It reaches
`nwell_overhang_max` past the left and right sides, because a pfet whose
diffusion starts 0.14 um inside the cell needs 0.18 um of n-well around it
(diff/tap.8). The overhang is the only geometry outside the box apart from
the implant bands below.

The sky130A tech has no paintable implant, so the assembler writes nsdm
below the n-well edge and psdm above it as Magic mask hints. Each band
reaches `implant_overhang` across the top or bottom edge, where it overlaps
the same band of the mirrored row, as the kit's own cells do. The bands were
first drawn inside the box, and the kit's deck then reported nsdm.2 and
psdm.2 in `tap_1`, whose implant cuts around the taps left 0.19 um bands at
the row edges. With the cuts reaching the edge instead, the abutment check
reported nsdm.1 and psdm.1 where taps of two rows met at a corner.

`tap_1` cuts the bands around its taps 0.19 um from the row edge. Magic
8.3.629 keeps only the first mask-hint box of a property in which any
coordinate is negative, so the nsdm strip below the p-tap is not written by
the tap. In a block the nsdm overhang of the row below covers it, and in a
lone row nothing is needed there. The assembler refuses a list of several
hint boxes with a negative coordinate.

`FIXED_BBOX` is the cell box and `LEFsymmetry` is `X Y` on every cell. The
`property` command takes both properties in lambda (0.01 um) and keeps them
in internal units (0.005 um), so the assembler gives lambda and reads
`FIXED_BBOX` back. Magic 8.3.629 saves `MASKHINTS` empty and misreads them
when it loads a `.mag`, so only `build/gds` holds the implant bands. Test
`views-2.2` shows this and stands in `tests/misses`.

## Devices

Every device is Magic's `scnfet` or `scpfet`, 0.15 um long, in one of two
finger heights. The narrow fingers are 0.42 um wide, the first `nfet_01v8`
model bin at this length. The specification's floor of 0.36 um would give
`special_nfet_01v8`. The wide fingers serve output inverters and series
stacks, so that a device grows in width without more sites.

| finger | ndiff (y, um) | pdiff (y, um) | width n / p (um) |
|---|---|---|---|
| narrow | 0.34 to 0.76 | 2.675 to 3.095 | 0.42 / 0.42 |
| wide | 0.34 to 1.18 | 1.835 to 3.095 | 0.84 / 1.26 |

The wide heights come from three limits. The ndiff keeps 0.34 um from the
n-well edge at 1.57 um (diff/tap.9), which allows a top of 1.23 um. The pdiff
keeps 0.18 um inside the n-well (diff/tap.8), which allows a bottom of
1.75 um. Between them lies one row of poly contacts at `poly_contact_y`,
1.505 um, whose cut keeps 0.24 um from both diffusions where licon.14 asks
for 0.19 um. The widths were then set to 0.84 um and 1.26 um, twice and
three times the narrow finger, so that the pfet is 1.5 times as wide as the
nfet.
The li1 pins do not limit the heights. A pin strip crosses the diffusion
wherever its column's contact cuts lie at the rails' ends, so the input pin
of the splitter runs over a source column with one cut at each end.

A finger height changes along a diffusion only at a break or with a step at
least 0.25 um from the wide gate's poly (`height_step_clearance`, poly.7 in
Magic's rules). A 0.84 um finger beside a 0.42 um one, each running to the
contact centre, left 0.165 um and failed. A recipe therefore gives every
finger of one diffusion the same height, and a wide source column with a
single cut takes its full diffusion height.

Gates stand on the site boundaries at a 0.48 um pitch, so a diffusion contact
between two gates lies on an li1 pin track. A contact at the end of a
diffusion stands 0.215 um from its gate, because a contact on the track
0.24 um from a gate at the first boundary would leave the diffusion 0.115 um
from the cell edge. Between the diffusions lie the poly contacts, the
horizontal poly that joins gates of one input and the li1 that joins drains
of one output.

## Contacts

Every contact area in a tile is one cut, 0.17 um square, on the 0.005 um
grid. Magic's `squares-grid` has one place for such a cut, so the cut lands
in the same place in every orientation of the cell.

## Pins and labels

Signal pins are vertical li1 strips 0.17 um wide, centred on a track at
x = 0.24 + 0.48k and crossing at least two met1 tracks. A signal label is a
line across the full width of the strip at its end. The rail labels
`VPWR` and `VGND` on met1, `VPB` on nwell and `VNB` on pwell are vertical
lines across the end of each conductor at the left and right edges. The
template names these layers once, as `signal_layer` and `supply_layers`, for
the assembler and the cell checker of `doc/checker.md`.

The met1 tracks at 0.555 um and 2.775 um take wires and mcons but no via1,
whose 0.26 um pad would end 0.125 um from the half-rail where m1.2 needs
0.14 um. Every pin keeps its width across at least two of the tracks between
them (`pin_track_count` of the tracks `pin_track_first` to `pin_track_last`).

In `tap_1` each rail and its well are one net, and Magic's `lef write` gives
one pin per net. The tap cell therefore has the ports `VGND` and `VPWR` only,
as the kit's `tapvpwrvgnd_1` has. Its well labels stay as names. Every LEF is
written with `lef write -nomaster`, which keeps the wells out of pins that
have metal, because the sky130hs technology LEF has no well layers and
OpenROAD drops a pin with a shape on an unknown layer. Every other cell has all four supply ports.

## Tiles

Tiles are drawn in `tiles/` as Magic files of the sky130A tech with
`magscale 1 2`. Each tile's origin is the centre of its gate or contact, at
the row's y = 0, so that a recipe places it by its column.

| tile | contents |
|---|---|
| `site` | rails, n-well and p-well of one site |
| `nfet`, `pfet` | one narrow finger, its diffusion to the neighbouring contact centres and its poly end cap |
| `nfet_wide`, `pfet_wide` | one wide finger, drawn as the narrow one |
| `ncontact`, `pcontact` | one diffusion contact with the diffusion 0.04 um around it and its li1, at the rail end of the narrow diffusion |
| `ncontact_wide`, `pcontact_wide` | two and three contacts along the wide diffusion, with one li1 strip |
| `vgnd_strap`, `vpwr_strap` | li1 from a diffusion contact to the rail, with the rail contact |
| `polycontact` | one poly contact with its poly and li1 pads |
| `mcon` | one li1 to met1 contact with its met1 pad |
| `ptap`, `ntap` | the taps of `tap_1` with their straps to the rails |

A recipe in `gen/recipes/` lists the tiles of a cell and the poly, li1 and
met1 wires between them. The assembler places the tiles, flattens the cell
and paints the wires.

## Drawing procs

Every recipe draws through the procs of `gen/draw.tcl`, which collect the
tiles, wires and labels of one cell. A recipe gives only the place of each
device, column, pin and route, by its gate or column x and its met1 track.

| proc | draws |
|---|---|
| `ncolumn`, `pcolumn` | a diffusion contact column of a finger height, with the strap to its rail on a source |
| `step_column` | a source column where the finger height steps from narrow to wide |
| `diffusion` | the full diffusion of a wide source column that keeps the narrow contact |
| `nfet`, `pfet` | one finger with its poly up or down to a given y |
| `gate` | an nfet and a pfet finger on one gate |
| `poly_contact`, `poly_bar`, `gate_bar` | a poly contact, a horizontal poly bar, and the bar from a contact's outer edge to a gate's far edge |
| `li_column`, `li_bar`, `li_join`, `drain_column` | vertical and horizontal li1, li1 joining columns along the contact row, and li1 joining an n and a p column |
| `pin`, `output_pin` | a signal pin strip on a track with its label at one end, and the label of an output on its drain column's lower end |
| `mcon`, `met1` | an mcon with its pad centred on a met1 track, and met1 along a track between two pads |
| `cross_pfets` | the cross-coupled pfets of one core node, between VPWR columns, with no nfet below them |
| `inverter` | an output inverter between two source columns, with its drains joined along the contact row, and pfets on every finger or on the fingers at one side |

The procs take their offsets from the template and from the tiles. The
half widths of a gate, a poly bar and an li1 strip are half of
`device_length` and `pin_width`. A contact between two gates stands half a
`gate_pitch` from each, and a contact at the end of a diffusion stands
`contact_end_offset` from its gate. The diffusion around a contact, the li1 ends of the contact columns, the
pad of a poly contact and the met1 pad of an mcon are read from the tiles
that draw them, in units of `mag_unit`, 0.005 um.

| value | um | reason |
|---|---|---|
| `contact_end_offset` | 0.215 | the least distance from a gate to a contact at the end of its diffusion, half the gate, 0.055 um from the contact to poly (licon.11) and half the 0.17 um contact |
| `diffusion_spacing` | 0.27 | the break between two diffusions of a cell (difftap.3) |
| `diffusion_edge_clearance` | 0.14 | a diffusion's distance from the cell's side, so that the diffusion of a neighbour, mirrored or not, lies at least `diffusion_spacing` away |
| `poly_diffusion_spacing` | 0.075 | poly to diffusion (poly.4), which places the end of a stepped wide diffusion |
| `li_spacing` | 0.17 | li1 to li1 (li.3), which places a pin strip that passes between the contacts of a column |

A pin that passes between the n and p contacts of a narrow column runs from
0.885 um to 2.55 um, one `li_spacing` above the n contact's li1 and below
the p contact's li1. The width of a cell is the first whole number of
sites that holds its last contact column, the diffusion around it and
`diffusion_edge_clearance`.

## The splitter

The splitter draws its X_N inverter and its input inverter in one diffusion
and its X inverter in a second, after a break of 0.27 um. In the first
diffusion the X_N fingers come first, from gate 0.48 um on, with their
sources on the even contacts, and the input fingers follow on the next
sites. One input finger ends the diffusion with its drain AN 0.215 um from
its gate, and two share AN between them and end the diffusion with a
source. The second
diffusion starts on the first site whose gate leaves the break, and its X
fingers share sources in the same way. A joins the gates of the first
diffusion in poly along the contact row, and its contact stands at
x = 0.33 um, where its nitride poly cut keeps 0.135 um from the left edge
(npc.2 with the mirrored neighbour). AN reaches the second diffusion's gates
in li1 along the contact row, to a contact over that diffusion's first
source. Drains of one output join in li1 along the same row. No met1 is
drawn.

| drive | fingers | sites | pins |
|---|---|---|---|
| 1 | narrow, 2 + 1 and 2 | 7 | A at x = 0.24 um, X_N at 0.72 um, X at 2.64 um |
| 2 | wide, 2 + 1 and 2 | 7 | as drive 1 |
| 4 | wide, 4 + 2 and 4 | 12 | A at 0.24 um, X_N at 0.72 and 1.68 um, X at 4.08 and 5.04 um |

The recipe's finger table and the cells' areas are given in
`doc/cells.md`.

## The and2

The and2 is one row of gates with no diffusion break. From the left come
the series tree, P_RESET's pfets, the output inverters of X and of X_N,
P_SET's pfets and the parallel tree. The pfets of a core node stand over
no nfet and share the node's poly bar along the contact row with the
output inverter that the node drives, so that the trees' diffusions end two
gates from the inverters' and every nfet keeps the wide height and every
pfet the narrow one. The tree's last column, set_n at the left and reset_n
at the right, carries the pfets' VPWR source above its n contact. The
output inverters share their source columns, and X and X_N are the drain
columns between their fingers.

The trees have no pfet above them, so their gate contacts stand in two
rows, at y = 1.505 um and 2.0 um. Where a contact stands beside a gate of
another input, the two rows keep 0.225 um of poly between them. A pair of
stacks or of parallel fingers shares a contact over its ground column, and
a third parallel finger joins its pair's poly bar. The third stack of
drive 4 reaches its pair's B pin on the met1 track at 1.665 um.

set_n reaches its gate bar in li1 along the contact row, to a contact over
the first source column of the inverters, and joins its other tree columns
and P_SET's drains on the met1 track at 0.555 um, where P_SET's drain
columns have no nfet below them. reset_n joins its tree columns on the same
track beyond set_n, and reaches its gate contact over the last source
column of the inverters and P_RESET's drains on the met1 track at
2.405 um. That track passes over the X and X_N pins, which keep the pin
tracks from 0.925 to 2.035 um free.

| drive | sites | pins (x, um) |
|---|---|---|
| 1 | 13 | B 0.24, A 0.72, X 2.64, X_N 3.60, A_N 5.52, B_N 6.00 |
| 2 | 25 | A 0.72, B 1.20, X 4.56 and 5.52, X_N 6.48 and 7.44, A_N 10.32, B_N 11.28 |
| 4 | 37 | B 2.16, A 1.68, X 6.48, 7.44 and 8.40, X_N 9.36, 10.32 and 11.28, A_N 15.12, B_N 17.04 |

## The xor2

The xor2 is one row of gates. From the left come the tree, P_RESET's
pfets, the output inverters of X and of X_N and P_SET's pfets, so that X
and X_N stand side by side and a router reaches both rails with wires of
like length. The pfets stand over no nfet, as in the and2. P_RESET's first
VPWR column carries set_n's gate contact below its p contact, one contact
column's clearance past the tree. Each output inverter carries its pfets on
the half of its fingers next to the cross-coupled pfets of its node's bar,
so that its p diffusion continues theirs, and its other fingers are nfets
alone, with their poly up to the contact row. The inverters share their
middle source column, and P_SET ends the cell on a VPWR column.

Each input's gates nest inside the next one's, B_N's outermost, then B's,
then those of A and A_N. Each input joins its gates in one poly bar above
the gates that it encloses, so the contacts stand in rows, A's and A_N's
lowest and B_N's highest.

With one finger the tree is one diffusion. Its gates read B_N, B, A, A_N,
B, B_N, and its columns node a_n, reset_n, node a, VGND, node a_n, set_n
and node a. Node a_n joins on the met1 track at 0.555 um and node a on the
track at 0.925 um, and set_n leaves the tree on the track at 0.555 um past
node a_n's last column. A and A_N have one gate each, so their contacts
stand 0.03 um off their gates, away from each other, and join their pins
over the columns beside them in li1. Those contacts stand at y = 1.46 um,
so that the li1 of the join ends below the pin's lower track. B and B_N
have their contacts on their last gates, with their pins right of them.

With two fingers the tree is two diffusions after a break. The first holds
the devices of node a_n and the second those of node a, each pair of
fingers around a shared column. Both nodes join on the track at 0.925 um,
each within its diffusion, and set_n joins its two columns on the track at
0.555 um. Each input's contact and pin stand over the column between its
fingers, so the pin strip keeps its width over the contact.

set_n runs on the track at 0.555 um from the tree to its gate contact and
to P_SET's drains. reset_n rises from its tree columns to the track at
1.295 um, which runs below the input pins to P_RESET's drains, and from
them reaches its gate contact over the last source column on the track at
2.405 um, which passes over the X and X_N pins, as in the and2. The input
pins reach an mcon on the tracks at 1.665 um and 2.035 um, and the output
pins on the tracks from 0.925 um to 2.035 um.

| drive | tree | sites | pins (x, um) |
|---|---|---|---|
| 1 | one diffusion | 16 | A 1.20, A_N 2.16, B 2.64, B_N 3.12, X 5.04, X_N 6.00 |
| 2 | two diffusions | 31 | B 1.68, A_N 2.64, A 4.08, B_N 6.00, X 9.36 and 10.32, X_N 11.28 and 12.24 |
