Logic flow
==========

The logic is placed and routed by the stock OpenROAD flow scripts (ORFS, under ``$FLOW_HOME``) on the sky130hd platform. ``flow/run.sh`` calls the flow's own Makefile with ``flow/config.mk`` and the constraints in ``flow/rimtank_logic.sdc``, and keeps every result, log and report under ``build/flow``. The RTL is read by Yosys's built-in slang front end, from the same files in ``rtl/`` that the logic bench simulates. ``make flow`` runs the flow bench by hand, and ``signoff sim signoff/rimtank.toml flow`` runs it as signoff does.

The flow bench (``benches/flow.py``) removes ``build/flow``, runs the whole flow from synthesis to the final report, and then times the routed block in one more OpenROAD session (``flow/timing.tcl``). That session loads the final database and the flow's written constraints, reads the extracted SPEF, propagates the clocks and reports each corner on its own. A flow step that exits non-zero, a report section that is missing or repeated, a slack that is not a number and an endpoint left untimed each fail the bench.

Corners and repair
------------------

The flow repairs and times two Liberty corners at once (``CORNERS = slow fast``), so setup is repaired at the slow corner and hold at the fast one. Synthesis maps to the typical library, as the platform sets.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Corner
     - Liberty
     - Against the specification's range
   * - slow
     - ``sky130_fd_sc_hd__ss_100C_1v60``
     - 0.11 V below the lowest supply (1.71 V), 25 C below the highest temperature
   * - fast
     - ``sky130_fd_sc_hd__ff_n40C_1v95``
     - 0.06 V above the highest supply (1.89 V), at the lowest temperature

The kit has no sky130_fd_sc_hd Liberty at 125 C. The slow corner is taken at 1.60 V to stand for the missing 25 C, which has not been checked against a characterised 125 C view.

The parasitics of the final timing come from OpenRCX with the platform's rules, one set for both corners. Setup is repaired to 0.1 ns of slack and hold to 0.2 ns (SETUP_SLACK_MARGIN and HOLD_SLACK_MARGIN). The platform's adder map is cleared, because its ripple chains of full adders left too little setup slack at slow (Design failures, Logic flow).

Constraints
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Constraint
     - Value
     - Reason
   * - clk on clk_i
     - 12.8 ns
     - 78.125 MHz from refbuf
   * - fb on fb_i
     - 5.0 ns
     - the highest band gives fb near 181 MHz
   * - clock uncertainty
     - 0.1 ns
     - reference jitter and refbuf's edge, which the flow does not model
   * - timing derate
     - 0.95 early, 1.05 late
     - cells and nets, data and clock paths, as the specification asks
   * - input delay of reg_addr_i, reg_wdata_i, reg_we_i against clk
     - 3.84 ns max, 0.5 ns min
     - 30% of the period for the register bus outside the block
   * - output delay of every output against clk
     - 3.84 ns max, 0 ns min
     - 30% of the period for the wiring to the analog blocks and the bus
   * - input drive
     - sky130_fd_sc_hd__buf_2
     - a small buffer in the neighbouring logic
   * - output load
     - 20 fF
     - the wire to the analog blocks and one gate
   * - fb to clk
     - 5.0 ns max delay without clock latency, no hold check
     - the Gray count must reach the first synchroniser stage within one fb period
   * - rst_ni
     - 5.0 ns max delay without clock latency, no hold check
     - asserted asynchronously, released through a synchroniser in each domain

The port delays count from the edge of clk at the clk_i pin, so the clock tree's latency is charged to the output budget and credited to the input hold margin. The logic's outputs all come from flip-flops or from a multiplexer of flip-flops, so 30% of the period leaves the block most of the cycle.

Results
-------

The figures below come from one run of ``signoff sim signoff/rimtank.toml flow`` on the routed and extracted block (layout, not a simulation). The bench printed them at signoff's tt corner, which does not bear on them, and the whole run took 3.7 minutes on 2 cores.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Limit
   * - setup_slack_ns, worst of both corners
     - 2.191
     - at least 0 ns
   * - hold_slack_ns, worst of both corners
     - 0.189
     - at least 0 ns
   * - violations, router and antenna check
     - 0
     - at most 0
   * - cell_area_um2, without taps and fillers (1339 cells)
     - 12563.3
     - printed
   * - clock_mhz
     - 78.125
     - printed
   * - die_width_um, die_height_um (the die, core area at 40% utilization)
     - 170.06, 170.06
     - printed

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Corner
     - Setup slack
     - Hold slack
     - Worst path
   * - slow
     - 2.191 ns
     - 0.287 ns
     - setup, from the synchronised fb count through the window count to the band search's best band and error
   * - fast
     - 4.220 ns
     - 0.189 ns
     - hold, the removal check of the synchronised reset at the sequencer's counters

The router ended with no violation and the antenna check on the final block found no net in violation. The stock flow's ``make lvs`` fails as installed and was not run, and neither were KLayout's DRC deck nor a timing run with signoff's own extraction rules.
