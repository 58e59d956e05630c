Design review
=============

The plan of cecasc had one round of review before any design work. Each
finding below is a case in which the plan as first written fails, and the
plan was changed as its fix says. The last column names the test or run that
judges the fix. A finding that nothing judges yet names the row of
``signoff/pending`` that holds it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocks
     - The sky130A tech file has no paintable implant. Magic grows nsdm and
       psdm 0.125 um around each diffusion, so a diffusion near the cell
       edge and the same diffusion in a mirrored neighbour leave an implant
       gap that the kit's deck rejects under nsdm.1. Full-width implant
       bands could not be drawn.
     - The assembler writes the implant bands as Magic mask hints, nsdm
       below the n-well edge and psdm above it, across the full width.
       Magic adds the hints to the implant layers on output.
     - The abutment check of ``signoff run signoff/cecasc.toml``, and test
       ``views-2.1`` of ``tests/views.test``, which reads the implant boxes
       back from the GDS.
   * - R2
     - breaks
     - Magic extracts an ``scnfet`` narrower than 0.42 um as
       ``special_nfet_01v8``, and the combined models have no
       ``nfet_01v8`` bin below 0.42 um at L = 0.15 um, so ngspice stops on
       such a device. A two-high stack of 0.36 um nfets at ss also pulls
       too weakly against a 0.42 um pfet.
     - Every nfet is at least 0.42 um wide, which meets the specification's
       floor of 0.36 um. The special nfet is not used in the first release.
     - The lvs check of ``signoff run signoff/cecasc.toml``, and test
       ``drive-2.1`` of ``tests/drive.test``, which reads the model, width
       and length of every device in the extracted netlists.
   * - R3
     - blocks
     - ``lef write`` of a cell with n-well overhang wrote an origin and a
       size that included the overhang and no ``SYMMETRY``. OpenROAD's
       detailed placement then refused every flipped row.
     - The assembler sets ``FIXED_BBOX`` to the cell box and
       ``LEFsymmetry`` to ``X Y`` on every cell, so each LEF has the cell
       box as its size and can be placed flipped.
     - The lef check of ``signoff run signoff/cecasc.toml``, and test
       ``views-1.1`` of ``tests/views.test``, which reads the site,
       symmetry, size and origin of every LEF.
   * - R4
     - breaks
     - The delay of a DCVS output depends on the load of its partner rail.
       A to X of ``dcvs_and2_1`` at ss with 5 fF on X goes from 0.42 ns
       to 1.52 ns as the load on X_N grows from 0.5 fF to 20 fF. A table
       that fixes no partner load cannot meet the arcs bar.
     - Each table point is characterised with the partner output carrying
       the same load as the measured one, as signoff's arcs decks load it.
       The Liberty header and the datasheets state this, and the block
       keeps the two rails of a pair on equal loads. Case C3 adds a limit
       on the mismatch.
     - ``char/deck.tcl`` loads both outputs alike at every table point, and
       signoff's arcs check passes the splitters at tt and ss. The
       partner-load study of ``doc/characterisation.md`` gives the delay
       at half and twice the partner's load, and test ``char-9.1`` repeats
       it in a separate ngspice run. ``make pairs`` checks the pair-load
       limit of case C3 on the routed block (``doc/block.md``).
   * - R5
     - breaks
     - Magic exits with 0 after a script error, after ``getcell`` of a
       missing cell and after loading a truncated file, and it loads a file
       with carriage returns silently. A broken run could therefore pass
       for a good one.
     - Every Magic script of the project runs its body in ``catch`` and
       exits with 1 on any error. A caller accepts a run only on exit 0
       with a last line of ``PASS``. The checker reads a file's text before
       Magic loads it, and the output check counts the instances and cuts
       in both of its files.
     - ``tests/assembler.test``, in which a Tcl error inside Magic, a wire
       on an unknown layer, a missing tile and a tile with carriage
       returns, truncation or another tech each fail the build and leave
       no cell. For the checker, the ``format`` cases of
       ``tests/checker.test`` (carriage returns, truncation, another tech,
       an empty file, a missing file, an unknown layer, a triangle and an
       unread line) each end in ``FAIL`` under ``format``, and test
       ``checker-2.1`` fails a run without Magic on the path. The output
       check's part is not covered yet, pending row ``plan:outcheck``.
   * - R6
     - breaks
     - The first budget summed 57 of 60 minutes on 8 cores and left out the
       installs, ``signoff extract``, the writers and the tests. On a
       machine with 2 cores the parallel steps and ``signoff run`` could
       take 107 to 172 minutes.
     - The budget is set for 2 cores, with a row for every step and 10
       minutes of margin, and is measured with
       ``taskset -c 0,1 bash .ci/run``. Setup and hold tables are 3 by 3.
     - ``doc/ci-times.md``, which gives a budget and a measured time for
       each step of ``.ci/run`` on 2 cores, for the cells built so far. The
       budget of the plan's 19 cells is not measured yet, and no row of
       ``signoff/pending`` holds it.
   * - R7
     - costs
     - At the smallest binned sizes the clocked gates of ``dcvs_saff_1``
       are 1.26 um wide in all, against 1.06 um for the clock inverter of
       ``sky130_fd_sc_hd__dfxtp_1``. Schematic runs gave a CLK pin of
       1.52 fF against 1.33 fF, and 16.9 fJ against 17.3 fJ per cycle with
       data held, so per flop the SAFF is not lighter.
     - The tail and both precharge pfets stay at 0.42 um. The clock-power
       study reports the SAFF per flop against ``dfxtp_1`` and per
       dual-rail bit against ``sky130_fd_sc_hd__dfxbp_1`` and two
       ``dfxtp_1``, and the measured ratio replaces the expected one. Case
       C1 turns the figure per dual-rail bit into a gate.
     - Not covered yet, pending row ``plan:study:clock_power``.
   * - R8
     - breaks
     - The checker as planned rejected the library's own cells. The tap
       cell joins VPB to VPWR and VNB to VGND, which ``two_names`` forbids,
       and ``power_labels`` read "horizontal" as the direction of the label
       instead of the rail.
     - ``two_names`` accepts exactly these two joins in the tap cell, and a
       logic cell that makes them is a case the checker must reject.
       "Horizontal" names the direction of the rail, as in the section
       "Power/Ground Label Checks" of "Magic cell check script notes", and
       the label is a line across the rail's end on each side of the cell.
     - ``make check``, which passes every library cell, ``tap_1`` among
       them, and ``tests/checker.test``, in which case ``tap_1/tap_1.mag``
       passes a tap cell whose rails join its wells. Case ``ntap_in_logic.mag``, a
       logic cell whose n-tap joins ``VPB`` to ``VPWR``, fails under
       ``two_names`` and ``tap_policy``. Cases ``vpwr_one_edge.mag``,
       ``no_vpb_label.mag`` and ``rail_notched.mag`` fail under
       ``power_labels``, which reads vertical labels across the rail's ends.
   * - R9
     - blocks
     - OpenROAD 26Q2 on this machine has no GDS writer, so the block flow
       could not write the merged GDS that signoff's routed check reads.
     - A KLayout step after the block flow merges the DEF with the cells'
       GDS.
     - ``block/merge_gds.py``, whose output passes signoff's routed check
       (``doc/block.md``). Tests ``block-2.1`` to ``block-2.6`` merge the
       case ``tests/cases/block/row_slice.def`` and fail it on a cell with
       no GDS, a missing or garbled DEF and another design.
   * - R10
     - blocks
     - With splitter drives chosen by fan-out, no input of the block needed
       ``dcvs_spl_2``, and the routed check fails on a row cell that the
       block does not use.
     - The netlist names the drive of every instance, and ``en`` and
       ``force`` use ``dcvs_spl_2``.
     - The ``uses`` items of signoff's routed check, one for each row cell,
       on ``block/eqcmp8.v`` as routed by ``make block``.
   * - R11
     - breaks
     - The always-on nfet of the SAFF's sense stage was placed between the
       sources of the input nfets, which are one node, so it did nothing.
     - It joins the drains of the two input nfets, which are the sources of
       the cross-coupled nfets, so the sense stage holds its state while
       CLK stays high.
     - Not covered yet, pending row ``plan:cell:dcvs_saff_1``. The row
       applies only if ``dcvs_saff_1`` keeps this circuit, which case C1
       puts in question.

Further cases
-------------

Four further cases came from a second reading of the plan against the
specification. Each holds for the plan as written. C1 was shown with the
schematic testbench ``benches/clock_load.tcl``, and C2 to C4 follow from the
plan's text. The parts they concern are not built yet, so each rule stands
as a project row of ``signoff/pending`` until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 27 23 28 17

   * - Id
     - Case
     - Held for the plan
     - Rule adopted
     - Covered by
   * - C1
     - ``dcvs_saff_1`` loads the clock more than ``dfxbp_1``, which
       already gives Q and Q_N for one dual-rail bit. The clock-power
       figures are reported and not gated, so the library could pass
       sign-off and still miss its aim of a lighter clock.
     - Yes. ``tclsh benches/clock_load.tcl`` simulates the planned SAFF as
       a schematic and the kit's ``dfxbp_1`` netlist in one ngspice run at
       tt, 1.8 V and 25 C. The CLK pin takes 1.513 fF on the SAFF against
       1.331 fF on ``dfxbp_1``, 1.14 times as much, with data held at 0 and
       at 1 alike. A hand calculation of gate area times Cox plus overlap
       for the three clocked gates gives 1.85 fF, an upper bound because
       each gate sees the full Cox for only part of the swing. Every
       clocked device is already at the smallest binned width, so sizing
       cannot close the gap.
     - The extracted CLK capacitance of the flip-flop per dual-rail bit
       lies below that of ``dfxbp_1`` measured in the same bench, and the
       figure is gated. The flip-flop's circuit is chosen again, with at
       most two minimum-width clocked gates.
     - Not built yet, pending row ``plan:issue6:C1``.
   * - C2
     - A CLK high pulse that ends before the output latch has flipped under
       heavy loads lets the precharge restore the old bit, though setup and
       hold were met. A low pulse too short to precharge the sense stage
       can repeat the previous decision.
     - Yes, it follows from the plan's text, which characterises setup and
       hold and no pulse width, so timing analysis has no limit to check.
     - The minimum high and low CLK widths are measured at each corner at
       the slowest input slew with the largest loads on both outputs. They
       are written as ``min_pulse_width`` in Liberty and as ``$width`` in
       Verilog.
     - Not built yet, pending row ``plan:issue6:C2``.
   * - C3
     - Timing analysis looks up an output's delay from that output's load
       alone, in a table made with an equal partner load. After routing,
       a light load on X with a heavy one on X_N makes setup optimistic by
       the spread of R4, and the exchanged loads make hold optimistic.
       Equal fan-out does not give equal wire load.
     - Yes, it follows from the plan's text, since neither the block flow
       nor the arcs check looks at unequal loads.
     - The equal-load tables stay. A maximum load mismatch per dual-rail
       pair is stated and checked on the routed parasitics, and setup and
       hold margins are characterised at that mismatch.
     - ``block/pair_load.tcl``, run by ``make pairs`` in ``make test``
       and by test ``pair_load-6.1``, checks each pair against the limit
       of its cell, 1.5 to 5, that ``doc/characterisation.md`` draws from
       the output-stage testbench. The routed ``eqcmp8`` keeps all 42
       pairs within their limits. Setup and hold at the limit wait for the
       flip-flop, pending row ``plan:issue6:C3``.
   * - C4
     - The plan does not say what passes a step of the setup and hold
       bisection. If only the final value of Q is judged, the search ends
       where the sense stage barely resolves, and there CLK to Q is far
       longer than the settled-data value in Liberty. A path at the setup
       limit then shows zero slack while the next register can capture
       wrong data.
     - Yes, it follows from the plan's text, which states no pass
       condition for the bisection.
     - A setup or hold bisection step passes only if both outputs are
       right and CLK to Q is at most 10 % over its settled-data value at
       the same slew and load.
     - Not built yet, pending row ``plan:issue6:C4``.

Review of the first cells
-------------------------

The first cells changed the plan in five places, which ``doc/template.md``
describes: implant bands that reach across the top and bottom edges, a tap
cell with the ports ``VGND`` and ``VPWR`` only, drives made of whole mirrored
units joined by met1 straps, gates on the site boundaries, and the pin
positions. The review that found S1 to S5 looked at these changes, and
showed each finding with a run of the installed tools on the built cells.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 27 23

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - breaks
     - The sky130hs technology LEF defines no well layers. OpenROAD read
       ``tap_1.lef``, whose rail pins held the n-well and p-well, reported
       an undefined layer and dropped both rail pins while it exited with
       0. The router then did not see the tap's met1 rails, and the kit's
       deck found 4 m1.2 errors at taps in a routed block of 152 splitters.
     - The assembler writes every LEF with ``lef write -nomaster``, which
       keeps the wells out of pins that have metal. Without the well
       shapes the same block routed and passed the deck.
     - Test ``views-4.1`` of ``tests/views.test``, which reads every pin
       against the layers of the technology LEF, and the lef check of
       ``signoff run``.
   * - S2
     - breaks
     - Magic 8.3.629 drops mask-hint boxes without a message, depending on
       their order and on a negative coordinate in the list. ``tap_1.gds``
       was written with one of its three psdm boxes, and no test looked at
       the tap's implants.
     - ``gen/magic_run.tcl`` reads each GDS back with
       ``gen/implants.py`` and fails the cell unless every hint box
       lies in its implant layer. The assembler refuses a list of several
       boxes with a negative coordinate.
     - Tests ``views-2.1`` (the tap's implants among them) and
       ``views-3.1`` to ``views-3.6``, which plant uncovered, garbled,
       empty and missing inputs.
   * - S3
     - costs
     - The splitter's outputs rise through one cross-coupled pfet. In the
       review's ngspice run on the extracted netlists at tt, with 32 fF on
       each output, X of ``dcvs_spl_1`` rose in 949 ps
       against 366 ps for ``sky130_fd_sc_hd__buf_1``, and drive 4 rose
       about as fast as ``buf_1``. Wider pfet loads were slower still. The
       areas are 1.28, 2.01 and 2.56 times those of the kit's inverter and
       buffer of the same drive. Drive 2 and drive 4 do scale by 2.0 and
       3.96 in delay per fF.
     - The splitters are three static inverters on wide finger tiles,
       and every DCVS cell takes a static inverter on each core node.
     - The output-stage bench, whose rows hold the splitters against
       ``buf_d`` with ``inv_d`` (``doc/output_stage.md``). Drives 2 and 4
       meet the kit's delay and drive 1 misses it by 4 to 7 % on one arc,
       pending row ``plan:goal:dcvs_spl_1_delay``.
   * - S4
     - costs
     - A via1 cannot land on the met1 tracks 0.555 um from either rail. Its
       0.26 um pad ends 0.125 um from the 0.30 um half-rail, where m1.2
       needs 0.14 um. The statement of "Design review of the
       architecture", first round, that a via on track 1 keeps 0.14 um
       from the rail holds for an mcon only.
     - ``doc/template.md`` states that these two tracks take wires and
       mcons but no via1. Every pin crosses at least two other tracks.
     - signoff's routed check, whose KLayout and Magic DRC find nothing in
       the routed ``eqcmp8``, which detailed routing left with no
       violation.
   * - S5
     - costs
     - cecasc cells cannot abut the cells of the sky130hs platform. In a
       mixed array the kit's deck found li.3, nwell.2a, ct.2, psdm.1 and
       npc.2 errors, from the n-well edge at 1.57 um against 1.66 um, the
       rail contacts inside the edge and the platform tap's implants.
     - ``doc/template.md`` states the limit, and the block flow reads no
       cell LEF of the platform, so no platform cell is placed in a cecasc
       row.
     - ``block/flow.tcl`` reads the technology LEF of the platform and no
       cell LEF of it, and signoff's routed check passes the block.

Review of the cell checker
--------------------------

The cell checker goes beyond the plan's table. It asks internal labels to
be point labels, signal strips to keep their width across two pin tracks
and shapes to keep off the cell's edges. The review that found K1 to K6
looked at the checker, its runner, its cases and the template additions,
and showed each finding with a run of the checker on a case made for it, or
with arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 27 23

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - K1
     - breaks
     - The runner deleted the run folder that it was given with all it
       held, so ``build/mag`` as a folder removed every built cell. Its
       default folder was named after the file alone, and two checks of
       different ``tap_1.mag`` files run together read each other's log.
     - The runner removes only its own files from a folder that exists,
       refuses a folder that holds the cell, and names its default folder
       after the file's path in the repository.
     - Tests ``checker-2.3`` and ``checker-2.4`` of
       ``tests/checker.test``.
   * - K2
     - breaks
     - A tap cell whose n-tap had no mcon to ``VPWR`` passed, because
       ``two_names`` allowed the tap's joins without asking for them, and
       the tap's schematic has no device that LVS could miss.
     - ``tap_policy`` asks that the extraction of the tap cell joins
       ``VPB`` to ``VPWR`` and ``VNB`` to ``VGND``.
     - Case ``tap_ntap_unstrapped/tap_1.mag``.
   * - K3
     - breaks
     - The checker read neither the row height, nor the rail height, nor
       the rail contact margin. Swapped rail labels, 0.20 um rails, a row
       3.40 um high, a cell 1.46 um wide, an mcon 0.03 um from the top edge
       and well labels that were no ports all passed. The LEF takes its size
       from ``FIXED_BBOX``, not from the drawn cell.
     - The rule ``size`` compares the cell box with the row height, the
       site width and ``FIXED_BBOX``. ``power_labels`` asks each supply
       label to span its band of the template and to be a port, and the
       rule ``rails`` asks for both metal1 rails across the cell and for
       the contact margin. ``well`` asks for the p-well below the n-well.
     - Cases ``size_fixed_bbox.mag``, ``size_width.mag``,
       ``size_tall.mag``, ``rails_swapped.mag``, ``wells_not_ports.mag``,
       ``rail_notched.mag``, ``rail_thin.mag``, ``rail_contact_margin.mag``
       and ``pwell_short.mag``.
   * - K4
     - breaks
     - Only li1 was kept off the cell's edges. A met1 bar and a poly
       line that ran to an edge passed, though a neighbour or the mirrored
       cell touches them there.
     - The rule ``edge`` keeps every shape but the wells and the metal1
       rails off every edge.
     - Cases ``metal1_edge.mag``, ``poly_edge.mag`` and
       ``signal_on_edge.mag``.
   * - K5
     - costs
     - A pin whose crossed tracks all carry met1 of other nodes passes,
       though no router can reach it.
     - Not fixed. The case stays in as a known miss.
     - Case ``pin_blocked.mag``, listed in ``tests/misses`` and as pending
       row ``plan:miss:checker-case-pin_blocked``.
   * - K6
     - costs
     - The checker's time had no row in ``doc/ci-times.md``, and the
       library cells were checked twice, by ``make check`` and by a test.
     - The time is measured and written down, and ``make check`` alone
       checks the library cells.
     - ``doc/ci-times.md``.

The review also found that the assembler made a port an output only when
its name began with X or Q, so the Y of ``inv_1`` and the HI and LO of
``tie_1`` would have been inputs. The template now names the output ports.


Review of the output stage
--------------------------

The first cells were measured against the kit after they landed, and the
plan changed to a core with a static inverter on each node, wide finger
tiles and a splitter of static inverters. The review that found O1 to O5
read the plan and ran short schematic decks and one Magic DRC run. Its
findings are those of "Design review of the architecture", section "Second
round: the output stage".

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 27 23

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - O1
     - breaks
     - An inverter splitter cannot keep X and X_N from both being high,
       because X_N rises one stage before X falls.
     - One overlap limit holds for every dual-rail output, measured by the
       output-stage bench at the smallest and largest table load, every
       drive and both corners, and set from a chain of three cells.
     - The ``rail_overlap`` row of ``signoff/cecasc.toml`` on the
       output-stage bench, 150 ps, met with 112 ps at ss
       (``doc/output_stage.md``). The chain of three cells that set the
       limit grew by 11 to 21 ps a cell, and the ``chain_overlap`` row
       holds the limit on a chain of eight drawn cells (V2). Tests
       ``output_stage-1.1`` to
       ``output_stage-1.3`` read a pair just past the limit on both edges
       and fail an output that never settles.
   * - O2
     - breaks
     - A buffered core is both high on every edge, because the falling
       node lifts its output before the other node has risen.
     - Overlap costs energy and leaves the final state to the settled
       inputs. The flip-flop's setup is characterised with D edges that
       carry the measured overlap of the cell that drives D.
     - ``dcvs_and2`` takes each output from the core node that rises with
       it, through two inverters, so its rails are low together instead
       (W1). The setup rule waits in pending row
       ``plan:char:setup_hold``.
   * - O3
     - breaks
     - Output inverters of k times the width of drive 1 make a slow
       drive 4.
     - Each recipe declares the fingers of every role for every drive, and
       a test asserts the declared table.
     - ``gen/recipes/dcvs_spl.tcl`` and ``gen/recipes/dcvs_and2.tcl``, and
       tests ``drive-1.1`` to ``drive-1.4`` and ``drive-3.1`` to
       ``drive-3.5``, which hold each built netlist to its table and fail
       more and fewer fingers in both orders.
   * - O4
     - blocks
     - The kit goals are missed by the study's own best cell, and a missed
       figure in ``signoff/pending`` blocks every release.
     - The comparisons with the kit are ``[[spec]]`` rows with
       ``stretch = true``. The overlap and partner-load limits are real
       rows.
     - The splitter's delay, energy and area rows with ``stretch = true``
       and the real partner-load rows of ``signoff/cecasc.toml``. The
       missed delay goal of ``dcvs_spl_1`` stands in pending row
       ``plan:goal:dcvs_spl_1_delay``.
   * - O5
     - costs
     - A 0.84 um finger beside a 0.42 um finger on one diffusion leaves the
       step 0.165 um from the wide gate's poly, and Magic reports poly.7.
     - A finger height changes only at a diffusion break or with a step at
       least 0.25 um from the wide gate's poly, written into the template.
     - ``doc/template.md`` and ``height_step_clearance`` in
       ``tech/template.tcl``. The first drawing of ``dcvs_spl_2`` had a
       single-cut source column beside a wide finger, and signoff's Magic
       DRC reported poly.7 there until the column took the full height.

Before the review the splitters had an input inverter and cross-coupled
pfets. The output-stage testbench on the layouts of commit 54ea16a gave
them these figures at the nominal and partner loads. Their rails were never
both high at 0.5 and 80 fF per drive, the ends of the tables of that
commit.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Cell
     - Delay per kit, tt
     - Delay per kit, ss
     - Energy per kit, tt
     - Energy per kit, ss
     - X rise with X_N tenfold, tt
     - The same, ss
   * - ``dcvs_spl_1``
     - 3.20
     - 3.94
     - 1.65
     - 1.75
     - +221.2 %
     - +247.4 %
   * - ``dcvs_spl_2``
     - 3.34
     - 4.14
     - 1.80
     - 1.93
     - +214.4 %
     - +239.4 %
   * - ``dcvs_spl_4``
     - 3.39
     - 4.21
     - 1.87
     - 2.01
     - +211.5 %
     - +236.0 %

After the review every DCVS cell buffers its core nodes. On the bench's
schematic and2, one static inverter on each core node moved the X rise
delay by under 1 % when X_N's load went to ten times X's, where the
unbuffered core moved it by over 300 %, and it brought three of the four
arcs at tt under the kit pair's delay (``doc/output_stage.md``, section
"Buffered and unbuffered core"). The splitter became three static
inverters, with the fingers of ``doc/cells.md``, which on the layouts of
commit 95caf30 meet the kit's delay at drives 2 and 4 and its energy within
7 % at every drive.

The limit of O1 was set from the bench's first chain, which held two
schematic ``and2_buffered`` after the splitter, with a third as their load.
On the layouts of commit 95caf30 its stages 2 and 3 were both high for 73
and 91 ps at tt_025C_1v80 with A rising, 79 and 96 ps with A falling, 122
and 142 ps at ss_100C_1v60 with A rising and 117 and 138 ps with A falling.
Drawn as ``dcvs_and2``, the stage of one inverter on each core node kept
both rails high past the limit and grew the overlap along a chain (W1), so
each core node of ``dcvs_and2`` drives two inverters and each output comes
from the node that rises with it.

Review of the flip-flop
-----------------------

A schematic study chose a flip-flop with one precharge pfet, whose charge
the outputs steer, and a tail. The review that found F1 to F5 read the
plan and ran schematic decks. Its findings are those of "Design review of
the architecture", section "Third round: the flip-flop". The cell is not
built yet, pending row ``plan:cell:dcvs_saff_1``, so none is covered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 27 23

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - breaks
     - A real row for the CLK ratio that the drawn cell misses by its
       wiring would leave the flip-flop unfinished.
     - The CLK ratio per dual-rail bit stays a real row. A drawn cell that
       misses it keeps it pending with the measured ratio and its cause.
     - Not built yet, pending rows ``plan:issue6:C1`` and
       ``plan:study:clock_power``.
   * - F2
     - breaks
     - The keepers were ``pfet_01v8_hvt``, which the specification does
       not name.
     - The keepers are stacked ``pfet_01v8``.
     - Not built yet, pending row ``plan:cell:dcvs_saff_1``.
   * - F3
     - costs
     - With ``precharge = "!CLK"`` signoff's logic check never moves data
       in the high phase, where the always-on bridge of R11 matters.
     - The flip-flop takes no ``precharge`` key, and its bench moves data
       late in the high phase both ways.
     - Not built yet, pending row ``plan:cell:dcvs_saff_1``.
   * - F4
     - costs
     - Nothing on the extracted cell ran sf, fs or the clock stopped low
       at ff 100 C.
     - The bench runs tt, ss, ss -40 C, sf -40 C, sf 100 C and fs -40 C,
       and the clock stopped low at ff 100 C.
     - Not built yet, pending row ``plan:study:clock_power``.
   * - F5
     - costs
     - The plan's energy ratio set estimated parasitics against the kit's
       extraction.
     - The plan quotes schematic ratios and leaves the extracted ones to
       the clock-power bench. Each ``[[fault]]`` names the check that must
       fail.
     - Not built yet, pending rows ``plan:study:clock_power`` and
       ``plan:fault:saff_cut``.

Review of the block flow, the characteriser and the output stage
------------------------------------------------------------------

The review that found V1 to V7 read the block flow, the characteriser and
the output stage against the plan, and ran ngspice, Magic, OpenROAD and
``signoff run`` on a copy of commit 366d130. Each finding was shown with
such a run or with arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 27 23

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - breaks
     - The ``rail_overlap`` row measures each splitter with a 100 ps edge
       and equal loads only. At ss ``dcvs_spl_1`` with 1 fF on each output
       is both high for 288 ps with a 1.5 ns edge, the library's
       ``max_transition``, and for 508 ps with 100 fF on X and 5 fF on
       X_N, both inside its Liberty.
     - The bench measures overlap at the slowest slew and with the partner
       at a tenth and ten times the load, and the limit of case C3 is drawn
       from overlap, not from delay.
     - The output-stage testbench's mismatch tests measure overlap at
       1.5 ns edges and at load ratios of 1.5 to 5, and each cell's
       pair-load limit is drawn from them (``doc/characterisation.md``, section
       "Pair load"). The splitters' windows at 1.5 ns, past the limit with
       equal loads, are not fixed, pending row
       ``plan:study:overlap_range``.
   * - V2
     - breaks
     - Along a chain of a splitter and eight buffered and2 the overlap grows
       by 12 to 18 ps a stage and reaches 224 to 249 ps at ss. The D input
       of ``eqcmp8`` is the eighth stage. Overlap on the inputs raises an
       and2's energy per cycle by 1.31 to 1.71 times. An output inverter of
       one 0.42 um pfet and two 0.84 um nfets held the overlap at 75 ps
       from the third stage, at a stage delay of 178 against 119 ps.
     - The limit is a row on a chain of at least eight drawn cells, and
       the output fingers of ``dcvs_and2`` are chosen by it.
     - The chain of the output-stage testbench holds a splitter and eight
       drawn ``dcvs_and2_1``, and the ``chain_overlap`` row holds its
       largest overlap to 150 ps. It is 100 ps at ss, the splitter's, and
       no and2 stage is both high (W1). Tests ``output_stage-4.4`` and
       ``output_stage-4.5`` pick the largest stage in both orders and fail
       a chain without figures.
   * - V3
     - breaks
     - The partner rows time X with X_N's load varied. In an SR latch of
       0.84 um fingers Q moved by 0.1 % with Q_N's load, and Q_N moved by
       -37 % and +291 % with Q's load.
     - The partner test runs both ways, with a row for each output.
     - Not fixed, pending row ``plan:char:partner_both_ways``.
   * - V4
     - breaks
     - Leakage comes from an operating point of one held instance per
       input state. A held SR latch gave both outputs at 0.83 V and 22 uW.
     - A cell that stores a value takes its stored state among its states,
       each from the end of a transient that writes it, and a point whose
       outputs lie off their rails is refused.
     - Not fixed, pending row ``plan:char:stored_leakage``.
   * - V5
     - breaks
     - The floorplan of ``eqcmp8`` is fixed. With 34 more splitters the
       flow stopped with DPL-0036 at an effective utilisation of 0.78,
       while the comparator's remaining cells need about 235 more sites.
     - The core is sized from the cell area on the site and track grid,
       and a test runs the flow on a netlist twice the present size.
     - ``block/floorplan.tcl`` sizes the core at a utilisation of 0.40
       (``doc/block.md``, "Floorplan"). The block routes with its two
       xor2 stages, 2.4 times the logic sites of the netlist that the
       review read, in ``make block`` and signoff's routed check, and test
       ``block-1.6`` stops the flow when global placement cannot keep its
       density.
   * - V6
     - costs
     - The splitter's goals measure delay and energy against the hd pairs
       and area against the hs pairs. Against hs alone the delay per kit
       would be about 1.28, 1.06 and 1.11, and against hd alone the area
       per kit 1.49, 1.28 and 1.28.
     - One reference library for every row of a cell, named in the row.
     - ``doc/output_stage.md`` states both figures. The kit comparison
       takes one reference, pending row ``plan:study:kit_comparison``.
   * - V7
     - costs
     - ``doc/template.md`` still described the splitter before the redraw,
       with 6, 11 and 22 sites and a met1 strap, and the documents gave
       three areas for ``dcvs_spl_1``.
     - The section is rewritten from the recipe, and the areas stand in
       ``doc/cells.md`` only.
     - ``doc/template.md``, section "The splitter".

The review also found sound the Liberty tables against the bench at
8 fF, the split of internal energy between the two outputs, the
characteriser's time step against a run with a 1 ps step, the load factors,
the wide fingers in every drawn check, the area bound's box, the partner
rows and the tap spacing of the block.

Review of dcvs_and2
-------------------

The first layout of ``dcvs_and2`` had one inverter on each core node. The
output-stage testbench on its extracted netlists found W1, and the output
stage changed to a buffer of two inverters on each core node, with each
output taken from the node that rises with it (``doc/cells.md``). The
review that found W2 to W7 read the cells, their characterisation and the
block against the plan and ran ngspice, Icarus Verilog and OpenROAD on the
built cells of the changed stage. Each of W2 to W7 was shown with such a
run or with arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 27 23

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - breaks
     - With one inverter on each core node and X from set_n, the rising
       output follows the fast fall of its node and the falling output the
       slow rise of the other. At ss at the smallest table load the rails
       were both high for 179, 185 and 272 ps at drives 1, 2 and 4, past
       the 150 ps limit, and along a chain each cell added 29 to 52 ps, to
       514 ps at the ninth stage.
     - Each core node drives two inverters, and X comes from reset_n and
       X_N from set_n, so the falling output crosses half the supply
       first. A real row holds the chain's overlap.
     - The ``rail_overlap`` and ``chain_overlap`` rows. The fourth round
       below returned to one inverter on each node, with two
       cross-coupled fingers and wide output nfets, which keep the window
       at 132 ps at ss at drive 1 and 133 ps along the chain
       (``doc/output_stage.md``). Mismatched loads are X1.
   * - W2
     - breaks
     - The Verilog models ignored A_N and B_N. Over all 65,536 values of
       ``a[3:0]`` and ``b[3:0]`` a copy of ``eqcmp8`` with A_N of
       ``match_0`` on ``a_out[1]`` gave the same ``eq`` and ``eq_n`` as
       the block, where in ngspice A = A_N = 1 with B = 1 put both outputs
       of ``dcvs_and2_1`` at 0 V.
     - An output of a dual-rail cell is unknown while a pair is not
       complementary, and a gate-level run of the block must fail with one
       rail miswired.
     - ``char/verilog.tcl`` and tests ``block-4.1`` and ``block-4.2``, the
       second with the planted patch ``block_rail_miswired.patch``.
   * - W3
     - breaks
     - ``max_capacitance`` comes from ss at 100 C only. At ss -40 C and
       1.6 V, a corner that the PDK ships, X and X_N at that load rise in
       1.85 to 1.86 ns with 1.5 ns input edges at every drive.
     - ``max_capacitance`` is set from the slower of ss at 100 C and at
       -40 C, about 0.8 times the present value.
     - Not fixed, pending row ``plan:char:cold_max_capacitance``.
   * - W4
     - costs
     - The two-inverter buffer costs 4 sites at drive 1 and 5 at drives 2
       and 4, and at ss with 8 fF and 100 ps edges the slowest arc of
       drive 1 went from 395 to 522 ps. Two cross-coupled fingers on the
       one-inverter stage kept the overlap at 79 to 104 ps over four cells
       at 397 ps, but took 1235 ps against 1073 ps with 1.5 ns edges.
     - The second-finger stage is studied beside the buffer at both edge
       rates, and the stage is chosen by delay and area under the limit.
     - ``make study`` at commit 5a23c95 (``doc/output_stage.md``, "Output
       stage along a chain"), which chose one inverter on each node with
       two cross-coupled fingers and two wide nfets against two narrow
       pfets, now drawn in ``gen/recipes/dcvs_and2.tcl``.
   * - W5
     - costs
     - ``dcvs_and2_4`` is no faster than ``dcvs_and2_2`` up to 32 fF, 433
       against 411 ps at 16 fF and 458 against 455 ps at 32 fF at ss, and
       wins only from 64 fF. Its one wide first inverter feeds four output
       fingers.
     - The first inverter scales with the output stage, or the documents
       state that drive 4 serves loads above drive 2's, and a test holds
       each drive no slower than the one below at its own table loads.
     - Test ``ladder-1.1`` of ``tests/ladder.test`` on the committed
       Liberty, with the redrawn ``dcvs_and2``, whose drive 4 has a third
       stack in its series tree, and the splitter of drive 4 with two
       input fingers.
   * - W6
     - costs
     - The B pin of ``dcvs_and2_2`` and ``_4`` crossed tracks 3 and 4, but
       an mcon centred on either track broke li.3, and OpenROAD reached all
       three such pins of ``eqcmp8`` off the track grid.
     - B's pin reaches 1.75 um, so that an mcon centred on track 4 fits,
       and A's li1 bar keeps 0.17 um above it.
     - ``gen/recipes/dcvs_and2.tcl`` and tests ``views-5.1`` to
       ``views-5.3``, which ask every signal pin of the committed LEFs for
       an mcon centred on a pin track and refuse a strip 0.005 um short of
       it. The cell checker still counts a track that no centred mcon can
       use (K5).
   * - W7
     - costs
     - The characterisation of the plan's 19 cells is estimated at 9 to
       10 min a corner against a budget of 10 min, with no room for the
       flip-flop's 36 setup
       and hold searches, about 360 transients, which would take 12.4 min
       in the switching circuit at 2.07 s a transient.
     - The searches run in a circuit of their own, as the leakage states
       do, and the window or time step is cut before ``dcvs_xor2`` adds
       cells.
     - Not fixed, pending row ``plan:char:search_circuit``.

The review also found sound the function of all three drives for every
input change at tt, ss, sf and fs at -40 C and 100 C and at ff -40 C, with
1.5 ns edges and both the largest and a 1 fF load, a chain of a splitter
and eight ``dcvs_and2_1`` and the block's path through drives 1, 2 and 4,
whose rails were both low for 137 to 178 ps an edge at ss without growing
along the chain, the partner load, which moved X by under 0.1 %, the A_N
and B_N arcs of the Liberty, the rails' wire loads in the routed block and
the pin access of every other pin.

Review of the two-inverter output stage
---------------------------------------

The output stage of ``dcvs_and2`` changed from the plan's one inverter on
each core node to two (W1). The review that found X1 to X5 read the
changed stage against the plan and ran ngspice on the extracted netlists of
the cells, at tt, ss, sf, fs and ff. Each finding was shown with such a run
or with arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 27 23

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - X1
     - breaks
     - With 111 fF on X, the ``max_capacitance`` of ``dcvs_and2_1``, and
       1 fF on X_N, both rails were high for 216 ps at tt and 360 ps at ss
       when A fell, and drives 2 and 4 at their own extremes for up to
       538 and 558 ps at ss. Both-high starts once one output carries
       about 5 to 15 times the other's load, and at ten times 8 fF it
       lasted 158 ps at ss. The overlap rows load both rails alike.
     - The bench measures overlap also at the partner tests and at each
       output's ``max_capacitance`` against the smallest load, and a
       largest load ratio per pair is stated in the Liberty header and
       ``doc/cells.md`` and checked on the routed parasitics (case C3).
       The routed ``eqcmp8`` is at 1.51.
     - ``make study`` at commit 5a23c95 measured the mismatch for every
       candidate stage, each past the limit. The output-stage testbench's
       mismatch tests set each cell's pair-load limit, 1.5 to 5, which
       ``make pairs`` checks on the routed parasitics, and the
       ``pair_load_overlap`` row holds the overlap at those ratios. The
       routed ``eqcmp8`` keeps all its pairs within their limits, and the
       Liberty header does not state the limits yet. ``doc/cells.md`` and
       ``doc/output_stage.md`` state the limit of the ordering.
   * - X2
     - breaks
     - A flip-flop clocked while its D pair is low keeps its old value.
       With the schematic flip-flop of ``benches/clock_load.sp`` driven by
       ``dcvs_and2_1`` with 100 fF on X_N and 1 fF on X, a CLK edge 444 ps
       after D fell kept the old Q at tt with a 0.4 ns high phase, and at
       ss every edge from 300 to 1300 ps did.
     - ``dcvs_saff_1`` has setup and hold arcs on D and on D_N, each
       against that rail's rising edge, and its setup is characterised
       with D edges that carry the driver's both-low window.
     - Not fixed, pending row ``plan:char:setup_hold``.
   * - X3
     - costs
     - Along a chain of a splitter and eight ``dcvs_and2_1`` the later
       rail of each stage settled 274 and 232 ps after the stage before at
       tt and 447 and 365 ps at ss, 1.7 to 2.6 times a chain of the kit's
       ``and2_1``. The same netlist with the first inverters cut out took
       128 and 102 ps at tt, with its rails both high for 738 ps at the
       eighth stage.
     - Candidate stages are judged by the chain's time per stage to the
       later rail with no overlap, and the delay rows report that time
       against chains of the kit's ``and2_d``.
     - ``make study`` at commit 5a23c95 for the choice, and the stretch
       row ``dcvs_and2_chain`` on the bench's ``chain_per_kit``, the
       chain's time per stage against a chain of ``and2_1`` with
       ``nand2_1``.
   * - X4
     - costs
     - The table of built cells still gave the first layout's 13, 18 and
       22 sites. The hd pairs ``and2_d`` with ``nand2_d`` come to 10.01,
       13.76 and 20.02 um², so the cells are 2.71, 2.67 and 2.16 times as
       large.
     - The table is written from signoff's area figures of the cells.
     - ``doc/cells.md``, section "Built cells". The comparison with one
       reference library waits in pending row
       ``plan:study:kit_comparison``.
   * - X5
     - costs
     - The output-stage tests took 83 s against their budget of 1 min,
       because a test runs a whole bench session with the and2 cells and
       their kit pairs.
     - The test reads the figures of ``make benches`` or runs the
       splitters alone, and ``doc/ci-times.md`` records the time.
     - ``doc/ci-times.md``, where the budget moved to 2 min with 89 s
       measured. The test itself is unchanged.

The review also found sound, with 1, 6 and 8 fF on both rails, that no
drive had both rails high at tt, ss, sf -40 C, fs -40 C or ff 100 C with
100 ps and 1.5 ns edges, the rails being both low for 60 to 230 ps. Along
the chain the both-low time stayed at 110 and 92 ps at tt and 172 and
142 ps at ss without growing. A ``dcvs_and2_1`` fed with rails both high
for 192 ps never had both outputs high. In none of 32 states of the plan's
and2, xor2, mux2 and ao21 trees with one pair both low does a tree pull
against the result. The ``eqcmp8`` tree with its routed wire capacitance
gave the right ``eq`` and ``eq_n`` on nine input changes at tt and ss with
no glitch, and charge sharing dipped set_n to 1.707 V at tt and 1.518 V at
ss with both outputs held. The buffer took 58.6 against 70.2 fJ per chain
stage at tt for one inverter on the same core.

Review of the output stage by chain, the drawing procs and the output check
----------------------------------------------------------------------------

"Design review of the architecture", fourth round, read the work orders
of the output stage chosen by a chain, the shared drawing procs and the
output check before they were built. Its findings P1 to P5 are these.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 27 23

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - blocks
     - A drive ladder test from the characterised tables fails on the
       splitters: ``dcvs_spl_4`` from A to X was slower than
       ``dcvs_spl_2`` at 41 of the 196 points of its table at tt and ss,
       because one wide input finger fed four X fingers, and the higher
       drive's table reaches past the lower drive's
       ``max_capacitance``.
     - The splitter's input inverter scales with drive 4, and the ladder
       is stated at loads up to the lower drive's ``max_capacitance``.
     - Test ``ladder-1.1`` of ``tests/ladder.test`` and its planted
       tables, ``dcvs_spl_4`` with two input fingers
       (``doc/template.md``).
   * - P2
     - blocks
     - No candidate stage can keep 150 ps at every stage with 1.5 ns edges
       into the chain, because stage 1, the splitter, is both high for
       286 ps at ss whatever the and2 stage is.
     - Candidates are judged on the and2 stages 2 to 9, and the
       splitter's window at slow edges stays in its own pending row.
     - ``benches/stage_study.tcl``, whose figures and choice are in
       ``doc/output_stage.md``, and the splitter's window in pending row
       ``plan:study:overlap_range``.
   * - P3
     - breaks
     - ``flatten`` in Magic 8.3.629 leaves the hierarchical cell current,
       so a writer that omits ``load`` of the flat cell writes the
       hierarchy twice, and every assertion of the output check passes
       while comparing nothing.
     - The check asserts that the flattened file holds one cell and no
       references, and a case that feeds the hierarchical file as both
       inputs must fail.
     - Not built, pending row ``plan:outcheck``.
   * - P4
     - breaks
     - A cut shifted in one rotated instance needs a second GDS
       structure, so the planted case fails the count of instances first,
       for the wrong reason.
     - The planted patch shifts the cut in the cell's one structure in
       the hierarchical write only, and the test asserts that the XOR
       names that cell and layer in every orientation while the count
       passes.
     - Not built, pending row ``plan:outcheck``.
   * - P5
     - breaks
     - A stage that is both high while switching can win the chain rule,
       while the flip-flop's setup is referenced to each rail's rising
       edge with a both-low window. Behind a both-high driver both input
       nfets of the sense stage conduct, so a setup measured from D's
       rise is optimistic by the whole window.
     - The reference edge changes with the stage, and the flip-flop's
       characterisation follows it.
     - ``doc/characterisation.md``, section "Flip-flop reference edge",
       for the chosen stage, which is both high at small loads and both
       low at large ones, and pending row ``plan:char:setup_hold``.

The chosen stage takes one inverter on each core node, X from set_n and
X_N from reset_n, as the first layout of W1 did, with two cross-coupled
fingers on each node and output inverters of two wide nfets against two
narrow pfets. The second finger and the skew keep the window inside the
limit that W1's stage broke. The drawn cells take 13, 25 and 37 sites at
drives 1, 2 and 4 (``doc/cells.md``).

Review of the one-inverter output stage
---------------------------------------

The review that found Y1 to Y5 read the chosen stage, the redrawn cells
and their documents against the plan and ran ngspice on the extracted
netlists of ``dcvs_and2`` at tt, ss, sf, fs and ff at -40 C and 100 C,
with chains driven through A and through B. Each finding was shown with
such a run or with arithmetic on the committed Liberty.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 27 23

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Y1
     - breaks
     - Through the B pins at sf -40 C the window grows along a chain and
       does not settle: with 100 ps edges a splitter and 25
       ``dcvs_and2_1`` went from 115.8 ps at stage 2 to 150.3 ps at
       stage 9 and 182.0 ps at stage 25, and drives 2 and 4 grew by about
       7 ps a stage. Through A the same chain settled at 89 ps. The
       bench's and the study's chains switch A at tt and ss only.
     - The chain rule and the ``chain_overlap`` row drive B as well as A,
       at sf -40 C and ss -40 C too, and the fingers are chosen again
       under that rule. Two stacks in each tree with three cross-coupled
       fingers settled the B chain at 94 ps at sf -40 C, at about 19
       sites.
     - Not fixed, pending row ``plan:study:stage_rule``.
   * - Y2
     - breaks
     - The first and2 behind a splitter with a 1.5 ns edge on A is both
       high for 150.5 ps at ss 100 C through B, and for 190.5 ps at
       ss -40 C, where a 0.7 ns edge keeps it at 142.3 ps.
     - The splitter's A takes a ``max_transition`` that the bench
       confirms at ss -40 C, about 0.7 ns, or the splitter is drawn
       again, and the chain row runs the 1.5 ns edge through B at ss and
       ss -40 C.
     - Not fixed, pending rows ``plan:study:stage_rule`` and
       ``plan:study:overlap_range``.
   * - Y3
     - costs
     - Slow input edges are slower than with the two-inverter buffer. At
       1.5 ns and the smallest load the slowest arc of ``dcvs_and2_1``
       went from 0.659 to 0.959 ns at tt and from 1.004 to 1.304 ns at
       ss, and drives 2 and 4 by 1.58 and 1.48 times at tt, read from the
       committed Liberty of commit 108e3a3 and of this one. The second
       cross-coupled finger moved the rising switching point from 0.64 to
       0.74 of the supply at ss. A chain regenerates fast edges, so the
       chain rule cannot see it.
     - The stage's choice also weighs the single-stage delay at 1.5 ns,
       and the documents state the regression.
     - ``doc/cells.md``, section "Output stage", and pending row
       ``plan:study:stage_rule``.
   * - Y4
     - costs
     - Drives 2 and 4 grew from 23 and 27 sites to 25 and 37, because 8
       of the 12 gate columns of drive 1 and 24 of the 36 of drive 4 hold
       one device only, a tree nfet with no pfet above it or a
       cross-coupled pfet with no nfet below it. Gates split between a
       tree nfet and a pfet, with the trees' contacts on the lower row and
       the pfets' on the upper, would take about 9, 17 and 25 sites.
     - Split gates are tried in a run of the drawn checks on drive 1.
     - Not fixed, pending row ``plan:goal:dcvs_and2_area``.
   * - Y5
     - costs
     - The output-stage page still described the two-inverter buffer,
       the characterisation page gave the earlier ``max_capacitance`` of
       drives 2 and 4 and tied it to the splitter's, and its flip-flop
       section quoted the schematic window.
     - The pages are written from the committed Liberty and the bench's
       figures.
     - ``doc/output_stage.md`` and ``doc/characterisation.md``, sections
       "Figures" and "Flip-flop reference edge".

The review also found sound, at tt, ss, ss -40 C, sf and fs at -40 C and
100 C and ff 100 C, that every drive switched through A and through B with
100 ps and 1.5 ns edges at the smallest and largest table loads, 168 cases
each within 2 % of its rails, with the worst window 132 ps at ss and
ss -40 C and 48 ps at ff 100 C. The window ends between 12 and 15 fF at tt
and 15 and 18 fF at ss. With X_N at three times X's load at 1 fF it was
142.9 ps at ss. Skewed A and B edges from two ``dcvs_and2_1`` up to
150 ps apart gave a 45 ps pulse at most, which the next stage did not
show. The drive ladder held in both families at tt and ss, and the
characterisation of the new cells took 8 % longer on one core.


Review of the xor2 cells, the combinational comparator and the pair-load check
-------------------------------------------------------------------------------

The review that found Z1 to Z5 read ``dcvs_xor2_1`` and ``_2``, the
comparator with both xor2 stages, its timing and function runs, and the
pair-load check with one limit for each cell, at commit a18fcff, against
the plan. It ran ngspice on the extracted netlists of the xor2, splitter
and and2 cells at tt, ss, sf, fs and ff at -40 C and 100 C, with 0.1, 0.28,
0.55 and 1.5 ns edges, the block's bit 0 paths with their routed loads, and
OpenSTA on the routed block with cells swapped. Each finding was shown with
such a run or with arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 27 23

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Z1
     - breaks
     - The pair-load limits hold for 100 ps input edges, and nothing
       checks the edges that a pair's cell sees. ``dcvs_spl_1`` at ss with
       0.55 ns edges, a slew of the tables, kept both rails high for
       158 ps with 2 fF on each rail and 179 ps with 1 fF on each, at a
       ratio of 1. With 0.28 ns edges it kept 130 ps at equal loads and
       139 ps at a ratio of 2. The block's bit 0 paths with their routed
       loads and 0.28 ns inputs peaked at 123 ps at ss.
     - The limits state the input slew at which they hold, and the
       timing run fails where a dual-rail input of a cell sees a slower
       edge, or the splitter's A takes a ``max_transition`` that the bench
       confirms.
     - Not fixed, pending row ``plan:study:overlap_range``.
   * - Z2
     - costs
     - The pair-load sections of ``doc/characterisation.md`` and
       ``doc/block.md`` still described one limit of 1.5 and ports with no
       load, the mismatch table had no xor2 rows, and ``char/library.tcl``
       said the limits hold at every corner where the bench runs two.
       Runs of the review held ``dcvs_xor2_1`` at a ratio of 5 within
       133 ps at ss 100 C and ss -40 C.
     - The sections describe the limit of each cell and the port load,
       the table gives the xor2 rows from the bench, and the comment names
       the two corners.
     - ``doc/characterisation.md`` and ``doc/block.md``, sections "Pair
       load", with the bench runs on the layouts of commit a18fcff that
       give the table, and test ``pair_load-5.1``, which holds every drawn
       cell to a limit among the bench's ratios.
   * - Z3
     - costs
     - ``doc/block.md`` gave the floorplan and results of the block before
       the xor2 stages, 10 rows of 70 sites and a worst path of 0.8939 ns,
       against 15 rows of 109 sites and 1.4081 ns in the run, and said that
       the B pair of ``dcvs_xor2_1`` has four gates a rail where it has two
       against A's one.
     - The sections are written from the report and the timing run of one
       named commit.
     - ``doc/block.md``, sections "Floorplan" and "Results", from
       ``make block``, ``make timing`` and ``make pairs`` on commit
       e25dbd5, and tests ``block-3.6``, ``block-3.7`` and ``block-5.9``,
       which repeat the area, the cell counts and the floorplan's rule
       from the report.
   * - Z4
     - costs
     - The second xor2 stage used ``dcvs_xor2_2``, which is slower than
       drive 1 up to 14 fF (pending row ``plan:char:ladder_xor2``), at
       2.4 to 3.6 fF. With ``dcvs_xor2_1`` swapped in by OpenSTA the worst
       path fell from 1.4081 to 1.4017 ns at tt and from 2.4013 to
       2.3902 ns at ss, and the cells would take 191.8 um² less.
     - The second stage takes ``dcvs_xor2_1``, and one instance keeps
       ``dcvs_xor2_2`` so that the routed check places both drives.
     - ``block/eqcmp8.v``, ``doc/block.md``, section "Instances", and
       test ``block-3.7``, which counts 15 ``dcvs_xor2_1`` and one
       ``dcvs_xor2_2`` in the routed block.
   * - Z5
     - costs
     - ``max_capacitance`` comes from ss at 100 C, and the xor2 outputs,
       with a pfet on half their fingers, rise slowest when cold. At the
       54.467 fF of X of ``dcvs_xor2_1`` the rise took 1500 ps at ss 100 C
       and 1848 ps at ss -40 C with 1.5 ns edges, and both drives at their
       ``max_capacitance`` at ss -40 C did not come within 2 % of the rails
       in 6 ns.
     - ``max_capacitance`` is set from the slower of the two ss corners.
     - Not fixed, pending row ``plan:char:cold_max_capacitance``, which
       names the xor2 cells.

The review also found sound both xor2 drives at tt and at ss, sf, fs and ff
at -40 C and 100 C with 0.1 and 1.5 ns edges, loads from the smallest of
the table to ``max_capacitance`` and either input switching with the other
high and low, every case right but the cold case of Z5, with the worst
window 125 ps for drive 1 and 128 ps for drive 2. Nodes a and a_n stay tied
to a core node whenever one input pair is held, and no glitch showed. The
block's bit 0 paths stayed within 123 ps at ss 100 C, 118 ps at ss -40 C
and 97 ps at fs -40 C. ``dcvs_and2_1`` at a ratio of 3 reached 141 ps at
ss -40 C, ``dcvs_spl_1`` at 2 reached 84 ps and ``dcvs_spl_2`` at 1.5
reached 76 ps at the corners that the bench does not run. The check reads
the SPEF's units, counts coupling once in each net's total, and adds each
corner's pin capacitance. The port pairs stand side by side, and the
xor2 LEFs keep every output pin reachable on at least three met1 tracks.
