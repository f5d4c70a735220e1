Logic
=====

The logic brings the loop up from preset codes, chooses the oscillator's band by counting, trims the proportional pump's current so that the loop gain meets its target, and then watches the loop for lock. It runs on clk, the 156.25 MHz reference divided by two in refbuf, so the sequencer and the registers work before the oscillator starts. The divider output fb is counted in its own clock domain by a 4-bit counter, and the count crosses into clk as a Gray code through two flip-flops. In clk it is turned back to binary, and the difference from the previous cycle is added to the window counts.

The RTL is in ``rtl/``, one module a file, with ``rimtank_logic`` at the top. ``make lint-logic`` runs Verilator with ``-Wall``, and ``make synth-logic`` runs Yosys and fails on any latch in the cell list. ``make cosim-logic`` builds ``build/logic/rimtank_logic_cosim.so`` for d_cosim, and ``model/logic.spice`` places it in the model's decks with its bridges.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Direction
     - Function
   * - clk_i
     - in
     - 78.125 MHz clock from refbuf
   * - rst_ni
     - in
     - reset, asserted low and asynchronously, released on clk inside the block after two edges
   * - fb_i
     - in
     - divider output, 156.25 MHz in lock
   * - reg_addr_i[3:0], reg_wdata_i[7:0], reg_we_i
     - in
     - register write, sampled on the rising edge of clk
   * - reg_rdata_o[7:0]
     - out
     - register addressed by reg_addr_i on the previous edge
   * - band_o[2:0]
     - out
     - bank code, a higher code gives a higher frequency
   * - ptrim_o[4:0]
     - out
     - proportional pump's current code
   * - hold_o
     - out
     - integral pump held off
   * - preset_o
     - out
     - vti preset to Vi0, reference filters in their fast mode
   * - force_up_o, force_dn_o
     - out
     - proportional pump forced fully up or down
   * - cp_en_o
     - out
     - proportional pump enabled
   * - pd_o
     - out
     - bias powered down, asserted while enable is clear
   * - locked_o
     - out
     - lock detected
   * - lol_o
     - out
     - loss of lock seen since the status was last cleared
   * - cal_fail_o
     - out
     - calibration failed since the status was last cleared

Every output comes from a flip-flop, or from a multiplexer of flip-flops in the case of band_o, ptrim_o and pd_o.

Sequence
--------

The sequencer starts after reset when enable is set, which is its reset value. Clearing enable returns it at once to the reset state, and setting enable again restarts the whole sequence. Times below are in cycles of clk (12.8 ns).

.. list-table::
   :header-rows: 1
   :widths: 18 22 14 46

   * - Step
     - Cycles
     - Time
     - Outputs
   * - Reset and idle
     - 1 after release
     - 
     - band 4, ptrim 16, preset and hold asserted, cp_en and force low
   * - Settle
     - 1094
     - 14.0 us
     - as in reset
   * - Band search
     - 4 windows of 16 + 256
     - 13.9 us
     - band under test, otherwise as in reset
   * - Trim, forced up
     - 16 + 512
     - 6.8 us
     - ptrim 3, cp_en and force_up asserted
   * - Trim, forced down
     - 16 + 512
     - 6.8 us
     - ptrim 3, cp_en and force_dn asserted
   * - Division
     - code + 1, at most 32
     - 0.4 us
     - as in reset, ptrim 3
   * - Release
     - windows of 256
     - 3.3 us a window
     - preset and hold low, cp_en high, chosen codes

The loop is released about 41.7 us after reset with the typical trim code. The settle time (``SettleCycles``, 14 us) must cover the settling of the references and varactor gates after a cold start, which the lpf bench holds under 14 us as two project rows, one at the corners and one at -40 C and 125 C with 1.71 V. A node counts as settled within 12 mV of its final value, because 12 mV on the four varactor gates together moves the oscillator by one count of the band search (about -390 MHz/V). While preset is high, each pair of gates reaches its bias node through 100 kohm and a switch, so the gates follow vb, vb_high and vb_low closely, and vb_high and vb_low are the slowest nodes because they wait for the oscillator's tail bias. The bench's worst case is 10.8 us (ss, 1.71 V, -40 C). The settle time adds 25% to it and is rounded up to a whole microsecond, because the bench runs no mismatch samples and ramps the supply in 1 us, and the tail bias's start depends on both. Preset stays high through the band search and the trim, so the gates are held at their bias nodes while the logic counts, and they are released with the loop. The trim therefore reads the proportional gain that the loop sees below about 40 kHz, and in the model at tt it chooses ptrim 16. Each window is preceded by 16 cycles in which the new codes take effect and the count is not used. One window of 256 cycles spans 512 reference cycles, so it counts 512 at exactly 2.5 GHz, and one count is 4.9 MHz at the oscillator.

Band search
~~~~~~~~~~~

The first window counts band 4. A count below 512 means that the oscillator is slow, so the next band is higher, and a count at or above 512 gives a lower band. The second window steps by two and the third by one, which settles three bits on an odd code. The fourth window counts the neighbour of that code on the target's side, so bands 0 and 7 can be chosen. It is left out when band 7 is still slow. The band whose count lies nearest 512 among all four windows is kept.

Trim
~~~~

The proportional pump is forced up at the measurement code (ptrim 3) for 1024 reference cycles and then down for as many, while fb is counted. With D the count up less the count down, the code is round(K / D), limited to 0 to 31. K is the count difference at the measurement code of a pump whose code 16 meets the target gain, times 16. For Kvp R Ip of 221 MHz and a forced step that reads the small-signal gain it is 543. The forced step of about 0.17 V reads 0.94 to 0.97 of the small-signal gain (vco bench, kvp_force_ratio), so K is 510, and D is about 32 counts at ptrim 3 for code 16. One count of D is then about 3% of the gain. The division is a loop of subtractions, one a cycle. A D of zero or less gives code 31.

Lock detection
~~~~~~~~~~~~~~

After release the logic counts fb in windows of 256 cycles. Lock is declared after four consecutive windows within one count of 512. Once locked, a window more than two counts away clears locked_o and sets the lol status. Lock can be declared again after four more good windows.

Calibration failure
~~~~~~~~~~~~~~~~~~~

cal_fail is set when the chosen band's count lies more than 6 counts from 512, half of the largest bank step (about 53 MHz at slow, 5.4 counts), or when the trim code ends at 0 or 31. The loop is still released on the best codes.

Registers
---------

Registers are 8 bits wide. A write takes effect on the clock edge where reg_we_i is high. Writes in the first two cycles after reset is released are lost, because the block's own reset is still asserted. Unused bits read as zero, and unused addresses read as zero.

.. list-table::
   :header-rows: 1
   :widths: 8 16 14 10 52

   * - Address
     - Name
     - Bits
     - Reset
     - Function
   * - 0x0
     - CONTROL
     - 0 enable
     - 0x01
     - the sequencer runs while set
   * - 0x1
     - BAND_OVERRIDE
     - 3 override, 2:0 code
     - 0x04
     - while override is set, band_o takes the code and the band search is skipped
   * - 0x2
     - PTRIM_OVERRIDE
     - 5 override, 4:0 code
     - 0x10
     - while override is set, ptrim_o takes the code and the trim is skipped
   * - 0x3
     - BAND
     - 2:0, read only
     - 0x04
     - band chosen by the search, or the band under test during it
   * - 0x4
     - PTRIM
     - 4:0, read only
     - 0x10
     - trim code chosen, or the code in use during calibration
   * - 0x5
     - STATUS
     - 0 locked seen, 1 lol, 2 cal_fail, 3 locked (read only)
     - 0x00
     - bits 0 to 2 are sticky and cleared by writing 1
   * - 0x6
     - GAIN_LOW
     - 7:0
     - 0xFE
     - K, low byte
   * - 0x7
     - GAIN_HIGH
     - 3:0
     - 0x01
     - K, high bits
   * - 0x8
     - COUNT_LOW
     - 7:0, read only
     - 0x00
     - count of the last window, low byte
   * - 0x9
     - COUNT_HIGH
     - 3:0, read only
     - 0x00
     - count of the last window, high bits

The overrides are read when the settle time ends, so they must be written before then to skip a step. Their codes reach the outputs at once in any state. A status event in the same cycle as a write that clears it wins, so no event is lost.

Co-simulation
-------------

``rtl/rimtank_logic_cosim.v`` gives d_cosim one input and one output vector, because vlnggen reorders ports. d_cosim lists each vector on the instance line from its most significant bit.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Vector
     - Bits, most significant first
   * - in_i[15:0]
     - clk, rst_n, fb, reg_we, reg_addr[3:0], reg_wdata[7:0]
   * - out_o[24:0]
     - band[2:0], ptrim[4:0], hold, preset, force_up, force_dn, cp_en, pd, locked, lol, cal_fail, reg_rdata[7:0]

``model/logic.spice`` connects every port to an analog node of the same name (the register port as reg_we, reg_addr3 to reg_addr0, reg_wdata7 to reg_wdata0 and reg_rdata7 to reg_rdata0), with adc bridges at half the supply on the inputs and dac bridges of 100 ps edges on the outputs. The calling deck defines the d_cosim model ``logic_model`` and the parameter ``reset_time``. ``model/logic_demo.sp`` runs it by hand against an oscillator whose frequency follows the band code and the forced pump, with no phase loop.

Verification
------------

``make reset-logic`` runs the reset test in Icarus. Two instances are reset together, one with fb running and one with fb stopped, and every output is sampled on each rising clock edge from the assertion of reset, through a second reset asserted between edges, to 3000 edges later. It prints the number of outputs seen unknown or floating as ``reset_unknowns``. ``make standin-logic`` runs the sequence in Icarus against a counter model of the oscillator.

The logic bench (``benches/logic.py``) lints and synthesises the RTL, runs the reset test, and closes the loop around the model deck (``model/loop.sp``) with its nominal parameters. The oscillator's tables are shifted as a whole to place 2.5 GHz where each case needs it, in fractions of a band from the band centres at Vi0. The bench prints ``failures`` (the cases that failed) and ``reset_unknowns``.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Case
     - Target
     - Checked
   * - normal_lock
     - band 4 plus 0.15
     - band, trim code within one of round(K / D) with D taken from the oscillator's own phase, release, locked without lol or cal_fail, phase error under a tenth of a period
   * - between_bands
     - band 2 plus 0.4
     - band 2, cal_fail low, release (trim skipped by override)
   * - band_0, band_7
     - band 0 plus 0.1, band 6.9
     - band 0 or 7, cal_fail low, release (trim skipped by override)
   * - calibration_fails
     - 2.4 bands above band 7
     - band 7, cal_fail high, trim code as in normal_lock, release, not locked
   * - loss_of_lock
     - as normal_lock, then the reference 10% higher
     - locked cleared and lol set
   * - register_override
     - band 5 plus 0.3
     - band 6 and ptrim 20 from the write on, no forcing, release at the end of the settle time

The bench's runs use ngspice's default relative tolerance and the usual truncation tolerance in spite of the logic's bridges, because they judge counts and codes, and this keeps the bench near 6 CPU minutes. At these tolerances the phase of the locked loop wanders by up to about 0.4 ns, so the phase check of normal_lock only shows that the loop holds phase. With the deck's own options the same run settled under 2 ps about 5 us after release (model, nominal parameters, run with the earlier 8 us settle time and trim windows of 2048 reference cycles), at about three times the CPU time.
