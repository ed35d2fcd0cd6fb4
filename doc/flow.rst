Logic through the flow
======================

pb_sar is placed and routed by the kit's stock OpenROAD flow (ORFS) for ihp-sg13g2, from the same
SystemVerilog that the Icarus benches and the transistor-level benches use. ``make flow`` runs ORFS from
build/flow with flow/pb_sar/config.mk and the constraints in flow/pb_sar/constraint.sdc, and every result stays
under build/flow. ``make all`` includes it, so CI builds the block before the flow bench reads it. The figures
below come from the routed layout with OpenRCX parasitics, made from an empty build/flow by

::

    make flow
    signoff sim signoff/pbias.toml flow --corner tt

Note that the flow synthesises pb_sar itself, with buffers at the ports and repair buffers added later, so its
netlist differs from build/rtl/pb_sar_synth.v, which the transistor-level benches simulate.

Flow settings
-------------

========================================  =======================================  ================================================
Setting                                   Value                                    Reason
========================================  =======================================  ================================================
SYNTH_HDL_FRONTEND                        slang                                    SystemVerilog with the feed table included
CORNERS                                   slow fast                                timing repaired at both Liberty corners
HOLD_SLACK_MARGIN                         0.1 ns                                   hold repaired beyond the sign-off's zero
CORE_UTILIZATION, PLACE_DENSITY           30%, 0.6                                 a small block with room for repair buffers
MAKE_TRACKS                               0.48 um in x, 0.42 um in y, Metal1 to 5  tracks on the cells' site and row grid
FASTROUTE_TCL                             layer adjustment 0.3                     a lighter global route for the detailed router
CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE        8, 100 um                                Liberty's fanout limit of 8 binds the tree too
FILL_CELLS                                sg13g2_fill_1, 2, 4 and 8                no decap cells, as the sign-off tool advises
NUM_CORES                                 2                                        the flow's thread count
========================================  =======================================  ================================================

The platform lists the kit's clock gate sg13g2_lgcp_1 as a cell not to use. That only keeps the resizer from
adding or swapping it, so the instance in pb_sar stays and the clock tree is built below it.

Constraints
-----------

The clock is 100 ns (10 MHz), with 0.5 ns of setup and 0.1 ns of hold uncertainty, and the SDC sets the 5%
derate (0.95 early, 1.05 late) on cells and wires. The ports face pb_top's kit cells and the analog blocks, so
most outputs are timed to the falling edge, when pb_cmp decides. The SDC gives the reason beside each value.

=================================  ===============================================  =========================================================
Port                               Constraint                                       Reason
=================================  ===============================================  =========================================================
clk                                driven by sg13g2_buf_4                           the chip's clock distribution
cmp                                0.5 to 20 ns after the falling edge, buf_1       pb_cmp decides as CLK falls, through pb_top's buffer
pg, skew                           10 ns bound, no hold check                       asynchronous, each through its two-flop synchroniser
dac, feed, done                    settled 25 ns before the falling edge            CMP_P and pb_feed settle by then
en_cal, en_det, en_pbias, en_pdet  settled 25 ns before the falling edge            the comparator clock and the detector bias settle by then
code, codep                        50 ns before the next rising edge                status words for the chip's logic
ring_en                            25 ns before the next rising edge                releases the ring's start hold only
every output                       10 fF                                            one or two gate inputs and about 100 um of wire
=================================  ===============================================  =========================================================

Results
-------

flow/flow_report.py opens the final database in one OpenROAD session for each corner, with that corner's
Liberty from the platform (sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C, the files the flow
read), the committed SDC and the SPEF that the flow wrote, and takes the worst slack of every check with clocks
propagated. Setup includes recovery and the bound on pg, which has no hold or removal check. The command fails if
check_setup finds an unconstrained path, if a driven net has no parasitics, or if a result is missing. The
route violations are the detailed router's final count, which its report and its metrics must both give, plus
unrouted nets and antenna violations in the final database.

=========================================  ==========  ==========
Figure                                     slow        fast
=========================================  ==========  ==========
Worst setup slack                          8.655 ns    9.437 ns
Worst setup slack of a clocked path        23.31 ns    24.00 ns
Worst hold slack                           0.380 ns    0.100 ns
=========================================  ==========  ==========

The bench prints the worst of the two corners: setup_slack_ns = 8.6548, hold_slack_ns = 0.0995 and
route_violations = 0, and each meets the specification's row. The worst setup slack at both corners is the
release of pg through the reset buffers, held to its 10 ns bound. The worst clocked path is EN_CAL to its
output port, against the falling-edge budget. The worst hold path is FEED[0] fed back to itself at the fast
corner. The detailed router started from 81 violations and left none after its fourth pass, and no net is
unrouted or breaks the antenna rule. No pin exceeds Liberty's slew, capacitance or fanout limit at either corner.

==========================================  ========
Cells (fill cells aside)                    Count
==========================================  ========
Flip-flops                                  34
Clock gate                                  1
Clock buffers and dummy loads               16
Port, repair and hold buffers               52
Inverters                                   18
Other logic                                 174
Total                                       295
==========================================  ========

The cells cover 4,082 um2, 33% of the 12,207 um2 core, in a die of 147.1 um by 147.1 um, and 757 fill cells
close the rows. Synthesis gives 34 flip-flops, not 35, because bit 4 of every feed word is 1 in both modes, so
FEED[4] and DONE come from one register. Most of the logic that the skew mode adds is its two tables and their
saturated sum. Yosys maps pb_sar to 142 cells with skew tables that repeat the N table and to 216 with the fitted
ones.

``make flow`` took 107.2 s of wall time and 133.5 s of CPU (113.2 s user, 20.3 s system) on two threads. The
flow bench takes 2.1 s of CPU at tt.

Not covered
-----------

The parasitics come from OpenRCX's one nominal rule set at both corners, scaled only by the 5% derate. The
flow's ``make lvs`` checks nothing on this platform, so the routed block has no LVS, and its GDS has no DRC
run of its own beyond the detailed router's checks.
