# Checker cases

Each case is a small Magic cell that breaks one rule of the cell checker,
`checker/check_cell.tcl`. Where one fault breaks two rules of the template
at once, such as a rail that is both thin and labelled to match, the table
names both. Test `tests/checker.test` runs the checker on every case and
asserts that it fails with exactly the rules in the table, or passes where
the table says none. The rules of `doc/checker.md` are cited here by their
section of "Magic cell check script notes". Every .mag file here is written
by `tclsh tests/cases/generate.tcl`, and a test asserts that the committed
files equal a fresh run of it.

Most cases change `base.mag`, a cell three sites wide with rails, wells, an
nfet, a pfet in the n-well and the signal pin `A` on the track at
x = 0.24 um. The tap cases change `tap_1/tap_1.mag`, a tap cell with the
taps of `tiles/ptap.mag` and `tiles/ntap.mag`. Both pass. A tap case lies in a
folder of its own because the checker knows the tap cell by its name.

| case | rules | what is wrong | section of the notes |
|---|---|---|---|
| `base.mag` | none | nothing, the cell that the other cases change | |
| `tap_1/tap_1.mag` | none | nothing, the tap cell, whose rails join its wells | Multiple Names For The Same Node |
| `format_crlf.mag` | format | every line ends in a carriage return | introduction |
| `format_truncated.mag` | format | the file is cut in half | introduction |
| `format_wrong_tech.mag` | format | the tech line names `nokit` | introduction |
| `format_empty.mag` | format | the file is empty | introduction |
| `format_missing.mag` | format | the file does not exist, and the test names it without a file | introduction |
| `format_unknown_layer.mag` | format | paint on `metal9`, which the tech lacks | introduction |
| `format_triangle.mag` | format | a triangle of metal1, which the checker does not read | introduction |
| `format_unparsed_line.mag` | format | a label line with too few fields | introduction |
| `origin_shifted.mag` | origin | every shape 0.005 um to the right, so the lower-left corner is at (0.005, 0) | introduction |
| `size_fixed_bbox.mag` | size | `FIXED_BBOX` is 3.30 um high, the cell 3.33 um | introduction |
| `size_width.mag` | size | the cell is 1.46 um wide, no whole number of sites | introduction |
| `size_tall.mag` | size, rails, power_labels | the top rail and the n-well reach 3.40 um, with `VPWR` and `VPB` labelled to match | introduction |
| `leaf_subcell.mag` | leaf | a use of the cell `leaf_child` | introduction |
| `leaf_child.mag` | sub-cell | no case, the sub-cell that `leaf_subcell.mag` uses | |
| `label_point.mag` | label_shape | `A` is a point label | I/O labels must be correct shape |
| `label_point_font.mag` | label_shape | `A` is a sticky point label with a font, written as Magic's `flabel` line | I/O labels must be correct shape |
| `label_box.mag` | label_shape | `A` is a box label | I/O labels must be correct shape |
| `label_internal_line.mag` | label_shape | an internal label on a gate is a line, not a point | I/O labels must be correct shape |
| `label_off_end.mag` | label_place | `A` lies 0.005 um past the strip's end, on space | Label in wrong place |
| `label_on_space.mag` | label_place | `A` lies 0.005 um past the strip's end and names space as its layer, as Magic writes such a label | Label in wrong place |
| `label_partly_off.mag` | label_place | `A` lies 0.05 um to the right, partly off the strip | Label in wrong place |
| `label_inside.mag` | label_place | `A` lies across the middle of the strip | Label in wrong place |
| `label_vertical_signal.mag` | label_place | `A` is a vertical line along the strip's side | I/O not aligned |
| `label_off_track.mag` | label_place | the strip and `A` are centred at x = 0.245 um, 0.005 um off the track | I/O not aligned |
| `signal_on_edge.mag` | edge | the strip of `A` runs up to the top edge and is labelled there | I/O not aligned |
| `metal1_edge.mag` | edge | a met1 bar on the track at 0.925 um runs to the left edge | I/O not aligned |
| `poly_edge.mag` | edge | poly runs to the right edge at y = 1.50 um | I/O not aligned |
| `rail_label_inside.mag` | label_place | a third `VGND` label lies in the middle of the rail | I/O not aligned |
| `label_layer_metal1.mag` | label_layer | the pin is a metal1 strip of the metal1 minimum width | Designs with Two Metal Layers |
| `supply_label_layer.mag` | label_layer | both `VGND` labels lie on a metal2 rail over the metal1 rail | Designs with Two Metal Layers |
| `label_narrow.mag` | label_width | `A` is 0.165 um long on the 0.17 um strip | Label for I/O too narrow (less than minimum width) |
| `rail_label_short.mag` | label_width, power_labels | the right `VGND` label covers 0.25 um of the 0.30 um rail, and so misses the rail's band of the template | Label for I/O too narrow (less than minimum width) |
| `strip_0175.mag` | signal_width, label_place | the strip is 0.175 um wide, which the 0.005 um grid cannot centre on the track | Signal I/O too wide (not minimum width) |
| `strip_0180.mag` | signal_width | the strip is 0.18 um wide and centred on the track | Signal I/O too wide (not minimum width) |
| `strip_tip.mag` | signal_width | the strip is 0.17 um wide for its last 0.01 um only, on a body 0.30 um wide | Signal I/O too wide (not minimum width) |
| `strip_one_track.mag` | signal_width | the strip runs down to y = 1.67 um, 0.005 um short of the track at 1.665 um, and crosses one pin track | Signal I/O too wide (not minimum width) |
| `same_name.mag` | same_name | a second strip, not joined to the first, is also labelled `A` | Unconnected Nodes With The Same Name |
| `two_names.mag` | two_names | one strip is labelled `Out` at its top end and `out` at its bottom end | Multiple Names For The Same Node |
| `ntap_in_logic.mag` | two_names, tap_policy | an n-tap strapped to the top rail joins `VPB` to `VPWR` in a logic cell | Multiple Names For The Same Node, Well and Taps |
| `no_vpb_label.mag` | power_labels | the n-well has no `VPB` label | Power/Ground Label Checks |
| `vpwr_one_edge.mag` | power_labels | `VPWR` is labelled on the left edge only | Power/Ground Label Checks |
| `rails_swapped.mag` | power_labels | `VGND` labels the top rail and `VPWR` the bottom one | Power/Ground Label Checks |
| `wells_not_ports.mag` | power_labels | `VPB` and `VNB` are labels but no ports in a logic cell | Power/Ground Label Checks |
| `rail_notched.mag` | rails | the `VGND` rail narrows to 0.20 um in the middle | Power/Ground Label Checks |
| `rail_thin.mag` | rails, power_labels | both rails are 0.20 um high, with their labels to match | Power/Ground Label Checks |
| `rail_contact_margin.mag` | rails | an mcon on the top rail lies 0.03 um from the top edge | Power/Ground Label Checks |
| `well_edge_high.mag` | well, power_labels | the n-well's lower edge is at 1.575 um, with `VPB` labelled to match and so off its band of the template | Well and Taps |
| `well_overhang_left.mag` | well | the n-well reaches 0.195 um past the left edge | Well and Taps |
| `well_overhang_right.mag` | well | the n-well reaches 0.195 um past the right edge | Well and Taps |
| `pfet_outside_well.mag` | well | the pfet lies in the p-well | Well and Taps |
| `pfet_drawn_overlap.mag` | well | poly drawn over pdiff in the p-well, which Magic paints as a pfet | Well and Taps |
| `pwell_short.mag` | well, power_labels | the p-well ends at 1.50 um, with `VNB` labelled to match | Well and Taps |
| `ntap_unstrapped.mag` | tap_policy | an n-tap in the n-well of a logic cell, strapped to nothing | Well and Taps |
| `tap_without_ptap/tap_1.mag` | tap_policy | the tap cell has no p-tap | Well and Taps |
| `tap_ntap_unstrapped/tap_1.mag` | tap_policy | the n-tap of the tap cell has no mcon to `VPWR`, so the n-well floats | Well and Taps |
| `pin_blocked.mag` | signal_width | met1 of other nodes lies on every pin track that `A` crosses. The checker still counts those tracks, and the case stands in `tests/misses` | Signal I/O too wide (not minimum width) |
