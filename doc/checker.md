# Cell checker

The cell checker judges one Magic cell against the row template of
`tech/template.tcl`. It is modelled on the checks that "Magic cell check
script notes" describes, and it reads every number from the template and
from the sky130A tech that Magic has loaded. DRC, LVS and the LEF are judged
by `signoff run`, not by the checker.

## Running it

| command | does |
|---|---|
| `make check` | checks every built cell of `build/mag/`, each in its own run folder `build/check/CELL/` |
| `tclsh checker/run.tcl CELL.mag [FOLDER]` | checks one file, in `build/check/CELL/` unless a folder is given |

`make test` runs `make check` first and fails if any library cell fails. The
runner starts `magic -dnull -noconsole` with the sky130A magicrc and the
script `checker/check_cell.tcl`, which reads the path of the cell from the
environment variable `CHECK_FILE`. Magic writes its extraction into the run
folder.

The checker prints one line for each violation and a last line of `PASS` or
`FAIL`, and it exits with 0 only on `PASS`. A violation line gives the rule
id, the fault and, where the fault has one, its place in um.

```
label_place: label A is not wholly on locali at (0.155, 2.115) um
FAIL
```

Magic exits with 0 after a script error, so the script runs in `catch` and
ends any error with a line `ERROR: message`, then `FAIL` and exit status 1
(design review R5). The runner passes a cell only when Magic exits with 0 and
the report's last line is `PASS`. A missing Magic, a missing magicrc and a
run that ends without a report each give `ERROR` and `FAIL`.

## How a cell is read

The checker first reads the file as text, because Magic loads a file with
carriage returns silently and makes an empty cell from a truncated one. The
text must be Magic's format in every line, with the tech line of the loaded
tech and `<< end >>` as its last line.

Magic then loads the cell and saves it again into the run folder. The rules
judge that saved copy, because Magic paints overlapping rects of a
hand-written file into other types. Poly drawn over pdiff becomes a pfet,
for example. Connectivity comes from Magic's own extraction of the loaded
cell. Which contact types carry which layer is read from the contact section
of the tech file that Magic names, and minimum widths come from Magic's
`tech drc width`.

Coordinates are judged in Magic's internal units of 0.005 um. The cell box is
the bounding box of every shape and label but the n-well, and the positions
of tracks and edges are measured from its lower-left corner.

## Rules

An I/O label is a port label or a label named after a supply port of the
template (`VGND`, `VNB`, `VPB`, `VPWR`). The tap cell's well labels are I/O
labels of this kind although they are no ports.

| id | rule | section of the notes |
|---|---|---|
| `format` | the file exists, is not empty, holds no carriage return, starts with `magic` and the loaded tech's line, ends with `<< end >>`, names only layers of the tech and holds only lines of Magic's format, and Magic loads the same labels | introduction |
| `origin` | the lower-left corner of the cell box is at (0, 0) | introduction |
| `size` | the cell box is `row_height` high and a whole number of `site_width` wide, and the property `FIXED_BBOX`, from which the LEF takes its size, is the cell box | introduction |
| `leaf` | the cell uses no sub-cell | introduction |
| `label_shape` | every I/O label is a line label, and every other label is a point label | I/O labels must be correct shape |
| `label_place` | an I/O label lies wholly on its layer, on one side of it only, so that it marks the conductor's end. A signal label is horizontal, across the end of a vertical strip whose centre lies on a pin track at x = `pin_offset` + k `site_width`. A supply label is vertical, on the cell's left or right edge | Label in wrong place, I/O not aligned |
| `label_layer` | a signal label lies on `signal_layer` and a supply label on its layer of `supply_layers` | Designs with Two Metal Layers |
| `label_width` | an I/O label and the end of its conductor are at least the layer's minimum width, and the label covers the whole end | Label for I/O too narrow (less than minimum width) |
| `signal_width` | the end of a signal's conductor is exactly the layer's minimum width, and the strip keeps that width from its end across at least `pin_track_count` of the met1 tracks from `pin_track_first` to `pin_track_last` | Signal I/O too wide (not minimum width) |
| `edge` | no shape but the wells and the metal1 rails touches an edge of the cell box | I/O not aligned |
| `same_name` | no label names two nodes that are not connected | Unconnected Nodes With The Same Name |
| `two_names` | no node carries two label names, compared case-sensitively, except `VPWR` with `VPB` and `VGND` with `VNB` in the tap cell | Multiple Names For The Same Node |
| `power_labels` | `VGND`, `VPWR`, `VNB` and `VPB` each have a vertical label on the left and on the right edge that spans exactly the supply's band of the template, and each such label is a port, but the well labels of the tap cell | Power/Ground Label Checks |
| `rails` | metal1 covers the `VGND` band from 0 to `rail_height` and the `VPWR` band below the top edge across the whole width, and no contact cut on metal1 lies nearer than `rail_contact_margin` to the top or bottom edge | Power/Ground Label Checks |
| `well` | the n-well covers the whole width from `nwell_bottom` to the top edge, has its lower edge there, ends at the top edge, reaches at most `nwell_overhang_max` past either side, and covers every pfet. The p-well covers the width below `nwell_bottom` | Well and Taps |
| `tap_policy` | a logic cell holds no n-tap or p-tap. The tap cell `tap_cell` holds both, and its extraction joins `VPB` to `VPWR` and `VNB` to `VGND` | Well and Taps |

A rule is judged only where the rules before it leave something to judge. A
label that is not a line is not placed, and a label that is not on its
conductor is not measured. A label on space is reported by `label_place`
alone.

## Where the template departs from the notes

The notes put every I/O on the cell's edge. The template keeps this for the
rails and the wells. A signal pin that reached the top or bottom edge would
touch the pin of the mirrored cell in the next row, and one that reached a
side would touch its neighbour's pin. A signal label therefore lies on the end
of its li1 strip, which is the signal's edge, and `label_place` asks for a
track centre instead of the cell edge. The rule `edge` keeps every shape but
the wells and the rails off the cell's edges.

The notes reject any node with two names. In `tap_1` the n-tap joins the
n-well to `VPWR` and the p-tap joins the p-well to `VGND`, so `two_names`
accepts exactly these two pairs in the tap cell (design review R8), and
`tap_policy` asks for both. A logic cell that joins them is rejected.

The notes expect an n-well tap and a substrate tap in every cell with
transistors. cecasc cells hold no tap, and `tap_1` between them ties the
wells of a row, so `tap_policy` asks for taps in the tap cell alone.

The notes ask for vertical I/O in metal2 or poly and horizontal I/O in
metal1. cecasc's signal pins are vertical li1 strips, and only the rails are
horizontal metal1. `label_layer` follows the template. "Horizontal" in the
power rule names the direction of the rail, as in the notes, and its labels
are vertical lines across the rail's ends.

## Not checked

The checker counts a pin track that met1 of another node covers, so a pin
whose tracks are all taken passes, though a router cannot reach it. Case
`pin_blocked.mag` shows this and stands in `tests/misses`. The checker reads no non-Manhattan paint, and a file
with a triangle fails under `format`.

## Cases

`tests/cases/README.md` lists the cases, one or more for every rule, each
with the rules it must fail. `tests/checker.test` runs them. A case that the
checker does not reject stays in the table and in `tests/misses`.
