Design failures
===============

Each entry is a failure met while building rimtank, with its cause and the fix that was made. The figures in these notes come from the block's own bench or from short decks of the same block, simulated on the schematic at the corner named. The slow and fast figures of single blocks were run with corner settings written like signoff's, not through signoff, unless the note says otherwise.

Loop bench
----------

Time step stalled at a reference edge
   The transistor loop stopped with "timestep too small" at 62 ns, and a mixed loop (behavioural oscillator, transistor dividers) at 74 ns and 80 ns, each time exactly at a breakpoint of the reference's pulse source after about ten cycles. The failing node named in the log changed from run to run (a band-code source, the hold source, the reference source). The reference is now a smooth source, tanh(22.4 sin(2 pi f t)), whose 10% to 90% edges take the same 100 ps and which sets no breakpoints. The same decks then ran to the end with trap integration and unchanged tolerances.

Static offset from unequal PFD input edges
   The first whole-loop runs settled with a constant error of 10 ps at tt, 22 ps at slow and 3 ps at fast, fb lagging. The top level put 30 fF of estimated wire on refo and on fb, and refbuf's small output inverter then gave refo a 10% to 90% edge of 365 ps against 161 ps on fb, so the PFD switched on refo later than at its midpoint. refbuf, the PFD and div8's output are placed together, so the estimate is now 10 fF on each, which matches the loads that the reference buffer was sized for. The loop bench, run with the same settings as signoff's tt and slow corners, then gave a residual of 0.3 ps at tt and 6.7 ps at slow (schematic).

Operating point lost with vtp left free
   With only vti given an initial condition, the loop deck's operating point at tt went into gmin stepping and the kit varactor model reported a cosh argument of -1844, out of range, in the proportional varactor. With the 1 Mohm varactor gate bias the same happened with vtp set as well (-2136). ngspice completed the operating point, but the log carries an error and the run is void. vtp now starts near Vp0 (the model's fitted Vp0) and relaxes to the lpf's own Vp0 before the pumps are enabled, and the deck gives vb, the four varactor gates and the tank nodes starting guesses (.nodeset) at the model's fitted vb and at vdd. The prerun at tt then went through dynamic gmin stepping without an error.

Phase step started off frequency
   The transistor loop first started from the band and vti of its own oscillator sweep, made with vb held at 1.15 V, so at fast (vb 1.207 V from the lpf) the oscillator started about 15 MHz off, vti moved 0.11 V during the run and the error fell in a straight line while the integral path slewed. The loop now starts from the model's band, ptrim and settled vti, with vb from the lpf, and the bench prints the vti drift over the run (mean over the last ten cycles less the value at the enable). With the sweep's start the drift was 9.3 mV at tt (100 cycles, before the oscillator's 1 Mohm gate bias was merged); with the model's codes it is 7.2 mV at tt, 14.2 mV at slow and 11.6 mV at fast. After 100 cycles vti is still returning from the charge that the step put on C1 (the model's own vti sits 10 mV above its start at the same time at tt), so most of what remains is the step's tail and not a start off frequency.

Transistor step started away from rest
   With the transistors started from the model's settled vti, vti drifted upward over every run (6.0, 2.9 and 26.6 mV at tt, slow and fast with the extracted div2), so each step carried a frequency error as well. An open-loop run of 600 ns at tt, the prerun deck run by hand with the enable moved past its end, showed why. Once the swing builds, every varactor gate keeps its charge and its mean settles below its bias node by the swing's rectified offset: 4.2 mV on the vb_high half of the main varactor, 3.0 mV on the vb_low half and 6.4 mV on the proportional gates. The offsets then relax through the 1 Mohm resistors over about 1.3 us (main) and 3.5 us (proportional), and fb's period moved from -350 ppm at 40 ns to -146 ppm at 600 ns. vtp also jumps 9.2 mV at start-up and returns to Vp0 through R1 with 14 ns, which still moved the period by about 100 ppm at 40 ns. vti jumps 2.3 mV at start-up and then holds.
   The bench now runs open-loop preruns of 80 ns before the step. Each measures fb's mean period over its last three periods and each gate's mean offset from its bias node, and the next prerun corrects vti through Kvi and starts each gate (.ic) below its bias by the offset that the swing then adds. vb, vb_high and vb_low are held at their first operating point, because vb is filtered through 434 kohm in lpf. With the gates alone held, their starting currents moved vb 3.2 mV and vb_high 3.6 mV in the operating point. At tt three preruns brought the gates within 0.1 mV of their bias nodes and fb to -48 ppm (loop bench, schematic), and at fast to 18 ppm. The vti drift was then 3.96 mV at tt and 2.96 mV at fast, read as cycle means at both ends. The bench first read the start as one sample of vti at the enable, which carries the carrier's ripple of about 2.6 mV, and printed 2.64 and 1.47 mV.
   What remained was the lock itself. The loop rests with fb behind ref by the integral pump's static offset, and there the proportional pump's net charge is not zero (-5.2 fC a cycle at the lock code at tt, pump deck), so once the pumps run, vtp settles 3.3 mV below Vp0 at tt and 2.5 mV at fast. That slows the oscillator within a few nanoseconds of the step, and the integral path spends the run pulling vti up. The bench now takes that shift from the pump deck (R times the net current, scaled from the deck's code to ptrim: -3.4 mV at tt and -3.1 mV at fast), and the preruns aim fb at the period that gives 2.5 GHz once vtp has moved by it through the coupled part of Kvp.
   With that aim the loop bench at tt (schematic, extracted div2) took three preruns, ended them 317 ppm short of 6.4 ns against an aim of 277 ppm, and vti drifted -0.21 mV over the run, with vtp resting 3.3 mV below Vp0. The bench took 34 to 40 minutes at tt on a shared machine. Slow and fast were not run again with the aim.

Step figures read about an unsettled final value
   The overshoot and settling time were first taken about the mean error of the last ten cycles. The model's error after the step decays slowly and was still -15 ps there at tt, so its overshoot read 17.5 ps and its settling 0.151 us. Both are now taken about zero error, the lock point, with the last ten cycles required inside the 20 ps band: 32.9 ps and 0.515 us for the model at tt.

Model's step unsettled within the transistors' run
   At slow the model's error was still -21 ps after the 100 reference cycles of the transistor run, so the step figures could not be measured and the bench exited without the transistor rows, whose loop had settled (residual 4.9 ps). The model, which runs a hundred cycles in about five seconds, now runs its step for 470 cycles, and a model step that still cannot be measured leaves only the two agreement rows without a figure.

Transistor step without overshoot at slow
   In the whole sign-off run after the integral pump was cascoded, the transistors' phase step at slow decayed from 500 ps without crossing zero, so the overshoot measurement raised an error and the loop bench stopped before it printed residual_ps, which failed the lock row at slow. The bench now leaves only the agreement figures out when the transistors' step cannot be measured, and still prints the lock and power figures.

Behavioural oscillator started too slowly
   The behavioural oscillator's start-up kick put its resonator at 1e-4 of full amplitude, so it took about 45 ns to build up and the divider gave a single edge before the pumps were enabled at 40 ns. The kick now puts the resonator near full amplitude within 20 ps.

Loop resting behind the reference from unequal PFD input edges
   Runs of 220 reference cycles with the integral pump's revised drivers left the transistor loop resting 29.8 ps (tt), 17.5 ps (slow) and 31.4 ps (fast) behind the reference, about 13 ps more at every corner than the integral pump's static offset at the lock vti. refbuf's output inverter (1.3 um PMOS) drove refo's 10 fF of wire and the PFD input with a 10% to 90% edge of 179 ps, and div8's output inverter drove fb's 20 fF with 98 ps (tt). The PFD's input devices switch away from vdd/2, so the slower edge reached them later. A short deck of refbuf, div8 and the PFD with the top level's loads gave 202.8 ps from refo to up against 190.0 ps from fb to dn at tt, 12.8 ps apart. refbuf's input inverter is now 2.52/1.26 um and its refo inverter 5/2.5 um, and div8's third stage drives qb through 1.68 um, its buffer is 2.52/1.68 um and its output inverter 8/4 um. The same deck then gave edges of 57.1 ps on refo and 55.7 ps on fb at tt, 70.1 and 67.7 ps at slow and 47.6 and 46.5 ps at fast, with the two delays 0.1, 0.8 and 0.0 ps apart. clk still rises in 124 ps into its 20 fF at tt (147 ps at slow). The wire estimates in the top level are unchanged. In the loop bench (220 cycles, schematic) the loop now rests 23.8 ps behind the reference at tt and 4.3 ps at slow, where the pump deck run by the same bench puts the integral pump's static offset at the lock vti at 24.2 and 1.9 ps, so what remains is the pump's own offset.

Residual read on the step's tail
   With 100 reference cycles after the step, residual_ps was read while the error still moved back from the undershoot: at 100 cycles the error was still -1.4 ps at tt and -2.8 ps at slow on its way to rests of 23.8 and 4.3 ps. The transistor run now lasts 220 cycles, and over its last 30 cycles the mean of each ten cycles moves by at most 0.5 ps (tt) and 0.2 ps (slow), so residual_ps is read at rest. Each corner's loop bench took about 21 minutes on one core (1250 s at tt, 1209 s at slow). The KLU solver ran a 60 ns deck of the loop at tt 10% faster with fb edges within 0.3 fs of the default solver's, which is too little to be worth a second solver in the bench, so it is not used.

Operating point lost at fast with the larger divider output
   With div8's larger third stage and output inverter, the loop deck's operating point at fast fails dynamic and true gmin stepping, and source stepping logs a singular matrix at a varactor's internal node or at the oscillator's tail bias, which voids the run (loop bench at fast, and its prerun deck by hand with signoff's ngspice settings). With the former div8 and the new refbuf the same deck completes true gmin stepping. Starting the divide-by-8 clock low, guesses at fb and refo, KLU and a 1 Tohm shunt at every node each cleared some of the reference phases tried by hand and failed others. With the split main varactor the same prerun at fast (loop bench, signoff sim) again left the varactor model's range in true gmin stepping (cosh of -1045), and source stepping then completed, but the error line voids the run. The same prerun deck run by hand with `.option gminsteps=0`, which skips gmin stepping, completed by source stepping with no error, while at tt that option failed and dynamic gmin stepping succeeds. The loop bench now runs its prerun as before and, only when the log shows the cosh error, runs it again with gmin stepping skipped and keeps that option for the phase step. In the clean-clone sign-off run that followed, with guesses at vb_high and vb_low added, gmin stepping at fast failed without the cosh error and source stepping completed after one singular rung (a varactor's internal node), and the project's log check voided the run on that warning. A singular matrix on a rung of source stepping is retried with a smaller rung, so the log check now passes it when the stepping completes, and still fails it anywhere else or when the stepping does not complete.

Oscillator
----------

Varactor units counted twice
   The kit varactor's netlist line passes both VM and m, so ngspice builds VM squared units. Each varactor's VM is now chosen as the square root of the units wanted, and the note beside it says so.

Swing too small with a 2 nH coil
   The swing was 0.27 V a side, because the first estimate used 4/pi in place of 2/pi for the fundamental of the switched tail current. The coil is now 3.2 nH differential.

Low varactor Q
   Wide varactor units had a Q of 1 to 3, because the kit model's gate resistance grows with W/L. The varactors are now built of small 2 by 0.18 um units.

Kvp six times too high
   The first proportional varactor gave 1320 MHz/V, because the kit's C-V curve is steeper than the hand estimate. It was rescaled to 169 units from the measured slope.

No drift margin at slow
   The vti for 2.5 GHz left the window when the band chosen at one temperature end was run at the other (-0.03 V at ss), because the C-V curve is flat near 0.35 V and the frequency moves with amplitude. The main varactor grew from 81 to 121 units.

Slow start at slow and hot
   At ss, 125 C, band 0 the swing grew by only 0.31 a nanosecond, because the pair's gm was marginal against a coil Q of 7.6 and the bank switch loss. The pair is now 80 um wide.

Slow tail bias after a supply ramp
   The tail reached 0.9 mA 1 us after a supply ramp at ss, because the 100 kohm and 5 pF filter on the tail gate was too slow. The filter resistor is now 20 kohm.

Bias flicker through the tail at fast
   At fast the oscillator's 1 MHz phase noise was -102.8 dBc/Hz, and 94% of it was flicker noise of the bias cell and of the mirror diode M4 reaching the tail gate. With the shaping capacitor the tail's impulse sensitivity has a dc part of 0.35 at fast, so slow changes of the tail current move the phase, and the 20 kohm and 5 pF filter on the tail gate had its corner near 1.6 MHz. The filter now has two sections, 20 kohm into 25 pF and then 100 kohm (res_xhigh_po) into the 5 pF on the tail gate. The first section's small resistor keeps it from loading the second, which keeps the start-up short. The phasenoise bench (signoff sim, schematic, an estimate) gives these figures at 1 MHz:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Total before (dBc/Hz)
        - Total after (dBc/Hz)
        - Bias flicker before (dBc/Hz)
        - Bias flicker after (dBc/Hz)
      * - fast
        - -102.8
        - -113.9
        - -103.0
        - -120.2
      * - tt
        - -117.6
        - -118.8
        - -124.4
        - -145.3
      * - slow
        - -113.0
        - -113.1
        - -146.3
        - -170.2

   The tail device's own flicker (-116.3 dBc/Hz) now leads at fast. The gain of the tail capacitor over the core without it falls from 3.5 to 2.9 dB at tt and from 2.2 to 1.9 dB at slow, because the core without the capacitor also gains from the quieter bias. After a supply ramp at slow the tail current comes within 5% of its final value 5.3 us after the ramp and within 1% after 7.2 us (0.44 and 0.71 us before), inside the logic's 8 us settle time.

Bank inverters pushed above vdd
   At ff the outputs of the bank's bit inverters rose above vdd with tank ripple coupled through the switches. The inverters were widened to 4 um and 2 um.

Batched sweep started from a wrong state
   In a deck that runs several transients after alter, the second transient did not start from the operating point (tail at 0 V, gates at 4.8 V). The oscillator bench now resets before each point.

Operating point lost with bias and lpf in the oscillator deck
   With the bias and lpf cells feeding the oscillator in its bench, the deck's operating point needed gmin stepping, and at -40 C the stepping drove the varactor model out of range (cosh), which voids the run. Nodesets on bias and lpf alone were enough at 27 C and 125 C but not at -40 C, and nodesets on the bank nodes helped only when they matched the band. The bench now solves bias and lpf alone, then the oscillator cell alone for each band with its tank ports at the supply, and starts a deck for each band from those nodes. No band deck needs stepping since, at tt, slow, fast or the crossings.

Drift margin fast and hot
   With fast devices at 125 C and 1.71 V the vco bench gave drift_worst_v of -0.103 V in the earlier run of the crossings (schematic), and -0.03 V after the tail filter and gate resistor changes, where the project row drift_margin_fast_hot asks for at least 0 V. The C-V step of the main varactor moves with process. With ff devices it lies in the upper half of the window, so band 5 tuned 31 MHz over the lower half and 73 MHz over the upper half, and the lower search target needed vti 0.25 V once the band was cooled to -40 C. With ss devices the step lies in the lower half, and slow and cold kept 16 mV. A single varactor of 169 units a side reached only 0.025 V and raised Kvi to 251 MHz/V at tt.

   The main varactor is now split on each side into two halves of 81 units. One half's gate is biased at vb_high, 0.2 V above vb, and the other's at vb_low, 0.2 V below, so the sum of the two C-V steps covers the window at both process ends. Both levels are made inside the cell from vb, and the cell's ports are unchanged. M20 draws about 1 uA from vb_low through 200 kohm from vb, and the PMOS mirror M22 and M23 feeds a copy of that current from M21 into vb_high through another 200 kohm, so vb carries only their difference. NMOS cascodes with their gates at vb (M24, M25) hold the drains of the two sinks level. A 5 pF capacitor on each level filters the mirror's noise ahead of the 1.02 Mohm gate resistors. The vco bench now gives drift_worst_v of 0.156 V fast and hot, and every oscillator row holds at the corners and at the four crossings (see the crossings' Oscillator section for the figures and runs). Kvi is 173, 159 and 144 MHz/V at tt, slow and fast, against 173, 183 and 135 MHz/V in the sign-off run of the revision before.

   The steps on the way, each a signoff sim run of the vco bench on the schematic:

   - Halves of 64 units (128 a side, coupling capacitors of 26.9 um, fixed tank capacitors unchanged) gave drift_worst_v of 0.099 V fast and hot and 0.159 V at tt, with Kvi of 144 and 131 MHz/V. The top of the range fell by 13.5 MHz at tt (2.6955 GHz), more than the 2.1 MHz that range_high had kept with ff devices and high passives. The halves were widened to 81 units (coupling capacitors of 30.27 um) and the fixed tank capacitors reduced to 23.28 um, which widens the tuning of every band at both ends of the window. With 23.15 um range_low missed by 0.37 MHz with ss devices and low passives (2.45037 GHz).
   - The first mirror, with PMOS devices of 0.42 by 10 um, could not carry the sink's current. vb_high rose only 0.1 V above vb and the difference pulled vb down to 0.83 V fast and hot, where drift_worst_v read -0.37 V. The PMOS devices are now 16 by 4 um. In DC runs of the cell alone vb then carries 12 to 24 nA at tt, ss at -40 C, ff at 125 C and ff with high passives, which moves it by 6 to 12 mV through the 500 kohm filter in lpf.
   - Without the cascodes the sink copy's drain followed the supply through the PMOS diode, and supply pushing reached -31 MHz/V fast and hot and -34 MHz/V with ss devices and low passives. With them it is -19 and -24 MHz/V, and vb carries 8 to 14 nA in the same DC runs, with ss devices and low passives at 125 C added.

   The phase-noise bench takes each gate of a path side at an equal share of that side's gain, since its gain runs measure only the sum, and it counts the devices on vb_high and vb_low with the gate resistors. At slow it gives -112.9 dBc/Hz at 1 MHz (signoff sim, schematic, an estimate), against -113.1 dBc/Hz before, with the gate resistors and the level network at -145.0 dBc/Hz. The lpf bench gives a settle time of 19.9 us at slow, set by the proportional gates. It follows gmp and gmn, the half at vb_high, which settle in 18.8 us. The same deck run by hand with the low half's gates added gives 11.9 us for them. The model bench at slow (model, with its parameters measured from the schematics) gives a bandwidth of 3.56 MHz, a phase margin of 67.7 degrees, a lock time of 53.6 us and jitter of 0.53 ps (an estimate), against 3.32 MHz, 65.9 degrees, 52.7 us and 0.56 ps in the sign-off run of the revision before. The closed transistor loop was not run.

Gate bypass switch rectified the swing
   A PMOS switch (0.42 by 0.15 um) from each varactor gate straight to its bias node, closed while preset is high, held the gates 58 mV (vb_high pair), 160 mV (vb_low pair) and 89 mV (proportional pair) below their bias nodes at tt with the oscillator running. Its conductance follows the gate through a swing of about 0.4 V, so it rectifies the swing, and once preset fell the gates would have drifted back over several microseconds, about one bank step away from the frequency that the band search had counted. These figures come from a hand run of the cell with its coil in band 4, vti and vtp at 0.85 V and no divider load. A 100 kohm resistor in series with each gate's own switch still left 15 mV on the vb_low pair. Each gate now reaches its switch through 100 kohm, and the two gates of a pair share one switch, where the carrier cancels. The gates then sat within 2 mV of their bias nodes in preset.

Bias of the main varactor halves slowed by the bypass
   With the gates bypassed to vb_high and vb_low, those two nodes carried the gates' capacitance as well as their own 5 pF behind 200 kohm and settled with about 2 us, so the lpf bench's cold start took 10.5 us at tt. Scaling the level shifter to 4 uA through 50 kohm settled it in 6.1 us, but the mismatch of its source and sink currents, which flows into vb through lpf's 500 kohm output filter once preset falls, grew with the current. vb then fell 12.6 mV in the vco bench at tt, and the DC supply pushing went from -10.3 to -26.4 MHz/V. The level shifter is kept at 1 uA, and C24 and C25 are cut from 5 pF to 1 pF, which brought the cold start to 7.5 us at tt in a hand run of the lpf deck. In lock each gate still sits behind its own 1.02 Mohm, which filters the mirror's noise ahead of the varactors.

Divide-by-2 and CML-to-CMOS converter
-------------------------------------

Latch gain below one
   div2 stayed in a symmetric state at tt with regular-threshold devices and 560 ohm loads. The loads are now 827 ohm and the pairs wider.

Swing decayed at slow and hot
   At ss and 125 C the tail node sat at 0.15 V and the regular devices' threshold was 0.68 to 0.74 V, so the off clock device never turned off. The clock, sense and hold pairs are now low-threshold devices, and the tail device uses 2 um fingers at L of 0.3 um.

Tails in triode
   With the input common mode at 1.0 V the tails sat in triode (0.16 V). The common mode is now 0.62 of vdd.

Converter short of full swing at 2.5 GHz
   The first c2c reached only 1.59 V at tt and 1.28 V at ss at 2.5 GHz. Its front end was doubled, a second inverter stage added, and the drivers enlarged.

Output duty at fast
   With a 2 to 1 driver the duty cycle was 47.2% at ff. The driver is now 10 um over 4 um, which gives 48.7 to 52.4% at every case run.

Mid-rail start of the divide-by-8 clock
   The converter's symmetric operating point left the divide-by-8 clock at mid-rail, and the TSPC stages then pushed the operating point into gmin stepping. The divider bench starts that net low.

Drive swing typed in the divider and buffer benches
   The divider and buffer benches drove the divide-by-2 and the output converter at 0.45 V a side, a figure typed into the benches, so a change in the oscillator, its bias or lpf would not have reached them. Both benches now measure the swing of the oscillator cell at the corner, with its lpf and bias cells and its loads as in the core, as the vco bench reads swing_v, and drive their input at that swing. ``signoff sim`` gave these figures on the schematic with the extracted div2:

   .. list-table::
      :header-rows: 1

      * - Corner
        - swing_v (V)
        - f_max_ghz at 0.45 V
        - f_max_ghz at swing_v
        - duty_pct at 0.45 V
        - duty_pct at swing_v
      * - tt
        - 0.435
        - 7.75
        - 7.75
        - 50.42
        - 50.43
      * - slow
        - 0.271
        - 6.25
        - 6.0
        - 52.36
        - 54.63
      * - fast
        - 0.592
        - 8.0
        - 8.0
        - 48.79
        - 48.95

   The divider bench sweeps the input in 0.25 GHz steps up to 8 GHz, so 8.0 is the top of its sweep. At slow the duty cycle now lies 0.37 points inside its 55% limit.

Divide-by-2 layout
------------------

These notes come from Magic's full rule deck run on the GDS that layout/div2.tcl writes, while the block was being drawn.

Devices missing from the GDS
   A second run of the layout script loaded the div2.mag that the first run had saved without its generated device cells, so the GDS held the wires and no device, and every via stood on nothing. The script now deletes its own earlier output before it draws, and writes all cells.

Lone gate pads of the tail sources
   The kit's generator gives each finger's lower poly contact of M1, M2 and M3 its own metal1 pad of 0.29 by 0.23 um, which is under the minimum metal1 area (204 met1.6 errors). A metal1 bar now joins the lower pads, as another one already joined the upper pads on ibias.

Via pads square
   Square via1 pads of 0.26 um and via2 pads of 0.32 um broke the rule that the metal must reach further past the cut on one side, wherever a pad ended a wire. Every pad is now longer by 0.06 um along one direction.

Capacitor too close to other metal3
   With the capacitors 12.5 and 13 um apart, and the vcm via3 0.9 um above C3, Magic found 108 capm.11 errors (1.34 um from a MIM's top plate to unrelated metal3). C1 and C2 now stand 13.2 um apart about the block's axis, C3 1.44 um clear of C1, and the via3 1.7 um above C3.

Diode contact over a source finger
   The via that joins the diode's drain track to the ibias bar sat 0.115 um above a source finger of M1 (4 met1.2 errors). It now lands on the bar beyond M1's last finger. With these changes the block met drc and lvs (26 devices and 7 ports) in signoff run signoff/div2.toml --only drc,lvs,pex.

Shaping gain under its stretch bar at tt
   The drawn sheet drops div2's eight estimated wire loads, and the phasenoise bench at tt (signoff sim signoff/rimtank.toml phasenoise --corner tt, with --schematic for the sheets) then gave a shaping gain of 2.89 dB on the new schematic and 2.89 dB with the extracted div2, against 3.10 dB on the generated sheet with its wire loads, run the same way. The phase noise at 1 MHz stayed at -118.8 dBc/Hz; the case without the tail capacitor moved from -115.7 to -115.9 dBc/Hz. The row is a stretch row, already under its 3 dB at slow and fast, and nothing was changed for it.

Drive swing typed in
   The div2 bench first drove the divider with a swing typed in from the vco bench's swing_v of one sign-off run (0.437, 0.272 and 0.592 V), so a change in the oscillator, its bias or lpf would not have reached it. The bench now measures the swing of the oscillator cell loaded by the drawn div2, with its own lpf and bias cells at the corner, as the vco bench reads swing_v (0.435, 0.271 and 0.592 V), and then sweeps the divider at that swing. ``signoff run signoff/div2.toml`` gives the same div2_margin as before, 8.0, 6.0 and 8.0 GHz at tt, slow and fast, and ends SIGNOFF PASS.

Divide-by-8, reference buffer and PFD
-------------------------------------

Reset ended before the outputs swung
   The PFD's reset first sensed the flip-flop nodes directly, so the reset pulse ended before the output stage could swing, and at ff neither up nor dn appeared at zero offset. The reset now senses after the restore inverter, which puts the output's first stage inside the reset loop.

Restore inverter overloaded
   The restore inverter drove the pass gate and the large driver behind it, so its output reached only 1.2 V and dn never rose at zero offset at tt. The stage sizes are now tapered.

Reset pulse too long
   A NAND followed by an inverter delay chain gave a reset of 210 to 290 ps. The delay inverters were removed, the NAND and the reset inverter widened, and a reset pull-up added on each flip-flop node, which gives 140 ps at tt.

Unequal edges at the PFD inputs
   fb rose in 61 ps and refo in 33 ps, which gave about 20 ps of PFD offset. The divide-by-8 output inverter was enlarged and the reference buffer's reduced, so the edges now match within 1.5 ps at tt.

Flip-flop node leaked at slow and hot
   With fb stopped, a flip-flop node leaked from 1.71 V to 1.07 V in 2 us at ss and 125 C. A weak keeper (0.42 um by 1 um) holds it.

Pump charge gain above the DC current
   The reset lasted 104 to 192 ps, shorter than the pumps' switching, so neither pump's current reached a plateau inside it. In the pump bench at tt the integral pump delivered 263 to 267 uA of net charge per unit of phase offset against its 160 uA mirror (a charge gain of 1.65). An inverter with a weak driver, a 4 kohm res_high_po and a 3 by 3 um MIM capacitor now sit between the reset NAND and rstb, so the reset lasts 458 ps at tt, 345 ps at fast and 626 ps at slow (pfd bench). The worst charge gain at tt is 1.06 (pump bench, no mismatch).

Up edge moved with the other input
   With the longer reset, the charge gain at 20 ps still read 1.07 to 1.17 at tt. The reset NAND loaded ui and di, so the rising edge of up came 2 to 4 ps earlier when it led dn than when dn led, and the difference of the up and dn widths was 21.5 ps for 20 ps of offset. The NAND now takes its inputs from its own inverters on qu and qd, and the width difference follows the offset within 0.2 ps at tt and slow.

Time step stalled at a clock edge in the PFD bench
   The PFD bench stopped with "timestep too small" on an edge of its 1.25 GHz pulse source at default tolerances. The bench runs with reltol of 1e-4.

Charge pumps
------------

Operating point lost in a mismatch sample with the split varactor
   With the main varactor split between vb_high and vb_low, the pump bench's oscillator deck hit the kit varactor's cosh limit during gmin stepping in one of ten samples at tt (sample 3) and at fast (sample 1), which voids those samples, while all ten passed at slow. The deck guessed the gates but not their bias nodes. Guesses at vb_high and vb_low, 0.2 V above and below vb, let both samples' decks, run by hand, complete dynamic gmin stepping with no error. In the clean-clone sign-off run that followed, under signoff's ngspice settings (compatibility mode hsa), the same two samples still failed. Starting the oscillator deck from the bias, lpf and oscillator cells' own operating points, as the vco bench does, cleared tt sample 3 (the whole pump bench run by hand with that sample's header and hsa mode), but not fast sample 1, whose first operating point still leaves the varactor model's range in dynamic gmin stepping. Skipping gmin stepping did not clear it either (cosh errors in source stepping). The next clean-clone run lost 17 of the 30 samples the same way. In each of those logs, and in tt sample 2 run again with signoff sim, the error is printed by a Newton attempt that ngspice then abandons: the plain solve before dynamic gmin stepping, or a rung within it. ngspice's operating point code (cktop.c, dynamic gmin stepping) retries any attempt that fails, with a smaller step, and prints that the stepping completed only after a converged solve at the final gmin. The project's log check now treats an expression out of range like a singular matrix. It passes when the chain of attempts it belongs to completes, and it still fails alone, in a stepping that fails or never completes, or after other output. The pump bench then measured all ten samples at tt, slow and fast (signoff sim).

Slow dump-switch turn-off in the up pump
   The static phase error was -34 ps, because the stacked PMOS in the dump-switch driver gave 150 ps edges. The switches were widened and the drivers resized for equal up and down charge.

Static error set by the PFD's edge shape
   A stand-in PFD and the real one gave static errors about 25 ps apart, because the switch drivers took the PFD outputs directly. Inverters now buffer the PFD outputs inside each pump.

Static error grew at the window ends
   The error reached -18 ps and +15 ps at the ends of the window at tt. The up and down currents differ there, the difference flows into the dump follower, and its 20 mV offset shares charge at each switching. An ideal follower gave a flat error, which confirmed the cause. cp_int's dump amplifier now has twice the tail current and pair width, with wide low-threshold loads.

Operating point lost in the pump bench
   With the oscillator cell in the pump decks, gmin stepping drove the kit varactor model out of range (an overflow in cosh), and without it the bias and loop filter cells each needed gmin stepping. The pump decks load vtp and vti with the oscillator's port capacitance measured in the same run, set nodesets on vtp and vti, and raise the iteration limits. The gain deck first took its oscillator bias and vb from the bench, until starting guesses let the cells in (below).

Scattered port loads
   The measured vtp and vti loads scattered by about 30% between samples, because the charge integral ended on partial oscillator cycles. It now runs over whole periods.

Dump node moved while one switch led
   With 1 pF on the dump node, the pump whose switch leads pushes its whole current into dump until the other switch follows, so at 200 ps of offset dump moved by up to 50 mV and the charge of the source and sink nodes followed it. The proportional pump's charge gain read 0.85 at 1.35 V with fb leading (tt). Both pumps then held dump on 4 pF, and the same case read 0.96. The integral pump's dump capacitor is now about 8 pF (see "Integral pump's offset from its drivers, its follower and its currents").

Static offset from the pumps' switch-on
   With the longer reset the static offset at tt grew from 0.2 ps to 13.2 ps (pump bench, no mismatch). The integral pump's sink node dips while its switches change over and then recovers through the output, which adds dn charge at every reset. It stays inside the budget. A slower dn_on driver (W of 7 um in place of 10) removes most of it, but moved the charge gain at fast and 1.35 V to 1.15, so the driver was left as it was.

Static error at the window's ends
   The static error was first taken with the integral pump running at mid-window only, and the window's ends entered only through the leakage with the pump held. With the pump running and its output held at 0.35 V and 1.35 V, the zero of its net charge lies at -31.5 ps and +44.8 ps at tt (pump bench, no mismatch), and reaches 62 ps at tt, 79 ps at slow and 52 ps at fast at 1.35 V in the worst of 10 mismatch samples. The short reset of the first design gave -8.7 ps and +2.2 ps in the same deck, because its switching transients never completed. Three parts add up: the sink current rises by 5% from 0.35 V to 1.35 V while the source current stays flat, and the reset turns that into charge; the dump amplifier sits 10 mV above out at 0.35 V and 9 mV below it at 1.35 V, and the source and sink nodes carry that step into out at every switch-on (an ideal follower in its place gives -19.6 ps and +31.6 ps); and the sink node's dip at switch-on grows towards the top of the window. A shorter reset (CD of 1.5 um) gives -26.0 ps and +36.7 ps with a worst charge gain of 1.12. The fix is in the next note. The bench now prints the offset at each end (static_offset_ps_0v35, static_offset_ps_1v35), and static_error_ps is the worst of the three levels.

Late switch-over at the window's ends
   Near 0.35 V the PMOS switches of cp_int have little gate drive, so at each switch-on the out switch took the current late in its gate's edge while the dump switch let go early, and the source node's recovery then flowed into out as up charge. Near 1.35 V the NMOS switches did the same with down charge. The reset of 458 ps lets that recovery finish inside every pulse, so all of it counts, where the short reset of the first design cut it off. The sink mirror also gained about 5% over the window through its output resistance. Three changes in cp_int fix it, and the reset is unchanged. The sink mirror and the p diode's feed sit under cascodes whose gates are lifted by 5.2 kohm of res_high_po in the reference path, and the reference diode has its own cascode, so every NMOS mirror runs at the same drain level of about 0.13 V. The dump switches' turn-off drivers are widened (M24 and M25 to 60 um, M34 and M35 to 5.7 um), so each dump switch lets go as its out switch takes the current at either end of the window. The up pulse's start (M22 and M23, 12 um) balances the remaining charge between tt and slow. In short decks of the static runs alone (no mismatch) the offsets at 0.35, 0.85 and 1.35 V moved from -39.8, 11.1 and 51.8 ps to 9.9, 22.9 and 11.0 ps at tt (the tt figures before are from the pump bench), and are -21.0, 5.1 and -20.2 ps at slow and 15.0, 23.5 and 19.5 ps at fast.

   With 10 mismatch samples the pump bench now gives static_error_ps of 9.0 to 35.2 ps at tt and 15.1 to 41.3 ps at slow, against 37 to 62 ps and 50 to 79 ps before. The spur stays at -67.4 dBc or lower at tt and -64.3 dBc or lower at slow. The worst charge gain is 0.91 to 1.11 at tt, where the integral pump at 20 ps and 0.35 V leaves 0.9 to 1.1 in two samples, and 1.13 to 1.20 at slow, where the proportional pump at 20 ps, fb leading and 1.35 V stays above 1.1 as before. At fast it gives 8.7 to 34.4 ps, against 34 to 52 ps before, with the spur at -72.6 dBc or lower and the worst charge gain 0.83 to 1.21.

Operating point lost in the oscillator deck with the bias and filter cells
   With bias and lpf in the pump bench's oscillator deck, gmin stepping drove the varactor model out of range (cosh) at tt in five of eight mismatch seeds. Starting guesses for vb, the four varactor gates, the tank and the control ports remove it in all eight.

Charge gain read through a fixed time step
   The charge decks of the pump bench ran at a fixed 10 ps step with ngspice's default chgtol of 1e-14, so the femtofarad nodes of the switches and their drivers escaped the truncation-error control. At tt without mismatch, the integral pump's gains at 20 ps and 0.35 V read 1.091 with fb lagging and 0.959 with fb leading, where the same deck with its step set by the truncation error (trtol of 1, chgtol of 1e-16, KLU, steps of at most 20 ps) reads 1.012 and 1.008. The static offsets read 0.6 to 1.2 ps high. In decks run outside signoff's ngspice settings, step limits of 5 ps and 1 ps agree with the truncation-error step within 0.006 in every gain and 0.3 ps in every offset, and the truncation-error step runs the three charge decks in 64 s where the 5 ps limit takes 109 s. The proportional pump's dump node also needs about five reference cycles to leave its operating point, so its gain at 20 ps, fb leading and 1.35 V read 1.071 after the single settling cycle and 1.032 after five (tt). The charge runs now settle for five cycles before they measure.

   This is the second attempt at the charge_gain row. Without mismatch the worst charge gain is now 1.051 at tt, 1.047 at slow and 1.042 at fast (pump bench, schematic), against 1.090 at tt and 1.168 at slow before. The static offsets at 0.35, 0.85 and 1.35 V are 9.7, 23.7 and 11.9 ps at tt, -16.5, 8.1 and -15.4 ps at slow, and 16.9, 24.9 and 18.5 ps at fast (same runs). The mismatch samples were not run with this change alone.

Dn charge at the integral pump's switch-on
   In the zero-offset cycle at 0.85 V (tt, no mismatch) the integral pump's dn switch took its current ahead of the up switch, which put 4.9 fC of dn charge into out at every switch-on, and the end of the pulse returned only 2.6 fC of it. The sink cascode (M48, 40 um at 80 uA) also ran at a higher current density than the reference cascode, so M5 sat below M1's drain level and the sink ran 1 to 2% short of the source. M48 is now 64 um wide, at M46's density. The dn_on driver's stacked PMOS (M28 and M29) is narrowed from 10 um to 7 um and the up_on_b driver's stacked NMOS (M22 and M23) is widened from 12 um to 18 um. The switch-on charge stays at -4.9 fC, but the end of the pulse now returns 4.3 fC, most likely because the changed gate loads on up_in and dnb_in let up end later and dn earlier at reset. With M48 at 64 um, narrowing M28 and M29 to 5 um alone gave 4.9, 17.0 and 0.0 ps at 0.35, 0.85 and 1.35 V (tt, static deck only), and the cascode alone moved the offsets by 12 to 16 ps towards dn. Without mismatch the offsets at 0.35, 0.85 and 1.35 V are now -0.7, 11.8 and -2.4 ps at tt, -10.4, 9.0 and -15.5 ps at slow, and 4.2, 11.7 and 4.4 ps at fast (pump bench, schematic), against 9.7, 23.7 and 11.9, -16.5, 8.1 and -15.4, and 16.9, 24.9 and 18.5 ps before. The window's ends still lie 19 to 25 ps below its middle at slow.

   This is the third attempt at the charge_gain row, and it meets the row at every corner. With 10 mismatch samples (`signoff sim signoff/rimtank.toml pump` at each corner, schematic) the worst charge gain is 1.047 to 1.055 at tt, 0.941 to 1.054 at slow and 0.958 to 1.045 at fast. static_error_ps is 6.5 to 23.9 ps at tt, 12.5 to 40.7 ps at slow and 6.0 to 19.6 ps at fast, and the spur is at most -64.7 dBc at tt, -64.0 dBc at slow and -67.7 dBc at fast. Slow keeps the least margin on the static error, since its offset at 1.35 V reaches -40.7 ps in the worst sample. At slow and -40 C without mismatch (`--at temp=-40`), the static error is 34.0 ps at 1.35 V and the worst charge gain 1.054.

Static offset following temperature
   Without mismatch the integral pump's static offset at 0.85 V is 32.0 ps at ss, -40 C and 1.71 V, 11.7 ps at fast (ff, -40 C), 11.8 ps at tt, 9.0 ps at slow (ss, 125 C) and -6.9 ps at ff, 125 C and 1.71 V (pump bench, schematic). The lock vti lies within 30 mV of 0.85 V at the cold crossing, so the loop rests about 32 ps behind the reference there. These figures were split up in short decks of the bench's static run at one level, with the net current at the output read in 100 ps slices over the zero-offset cycle. The PFD's four outputs rise and fall together within 1 ps at every case, and the dump amplifier is not the cause either (an ideal follower in its place moves every case by under 3 ps). The charge comes from the switch-over in the output stage. At switch-on the dump NMOS (M9) lets go about 45 ps before the out NMOS (M8) conducts, so the sink node dips by 0.1 V and then recovers through out, which adds about 5 fC of dn charge. At reset M8 lets go about 90 ps before the out PMOS (M6), which returns 4 to 5.6 fC of up charge. The two nearly cancel, but they follow temperature and process differently. At the cold crossing, switch-on gives -5.27 fC and the end +4.15 fC, and the plateau adds -0.88 fC, of which the DC mismatch (1.34 uA of 68 uA, the source mirror M4 sitting at 0.54 V against its diode's 1.26 V) gives -0.33 fC. At ff and 125 C the end gives +5.63 fC. With the four switch gates driven by ideal pulses of the same timing in every case, the net charge still runs from -0.28 fC (ss, -40 C) to +1.40 fC (ff, 125 C), so the output stage alone spreads the offset by about 20 ps.

   Four changes of cp_int were tried in these short decks (offsets at 0.85 V, ss -40 C / ss 125 C / tt / ff 125 C). A 26 kohm res_high_po between the p diode's drain and its gate, so that M3 runs near M4's drain level, raised the up current by 1% at the cold crossing. It gave 24.6 / -1.9 / 5.4 / -15.7 ps and moved the window's ends at slow to -22.8 and -27.5 ps. M28 and M29 narrowed to 5 um on top of it gave 9.9 / -13.6 / -3.0 ps, with -32.4 and -43.1 ps at slow's ends. An extra input on the dn_off NAND, taken from dn_on so that M9 lets go only once M8 conducts, gave 2.6 / -53.1 / -42.7 / -70.5 ps with a 6 um holder, and 49.8 / -12.6 / -10.1 / -35.4 ps with M28 and M29 at 20 um as well. Half-width switches (M8 and M9 at 3 um, or M6 and M7 at 8 um) moved every case together by under 7 ps. Each of these shifts the offset or widens its spread between cold and hot, and none holds 15 ps at every case, so cp_int is unchanged. The fix must make the switch-over charge independent of the devices' thresholds, for example by holding the sink and source nodes still across the switch-over, and then be checked over the same five cases. The static_offset_crossings row stands pending meanwhile.

Make-before-break drive of the integral pump's switches
   This is the second attempt at the static_offset_crossings row. Each switch of cp_int's output stage was made to let go only once its partner conducts, so that the source and sink nodes always keep a path and the gap behind the switch-over charge of the previous note closes. up_on_b became an AOI21 with up_off_b as its third input, up_off_b a three-input NOR with up_on_b, dn_on an OAI21 with dn_off, and dn_off a three-input NAND with dn_on, which added eight devices. The first sizing (the new series PMOS of up_on_b at 20 um) put +22.4 fC of up charge into out at zero offset (tt, 0.85 V), because up_off_b fell 370 ps after up and up_on_b rose only 150 ps later, while the dn pair's end moved by 12 to 76 ps. With M26 at 20 um, M20 and M21 at 20 um and that PMOS at 40 um, up_off_b falls 250 ps after up and up_on_b 90 ps later, and the zero-offset charge is +8.9 fC. The source node's excursion at tt fell from 0.21 V to 0.12 V, but the sink node still moves by 0.14 V, against 0.13 V before.

   These figures come from short decks of the bench's static run with the cell's netlist edited (no mismatch), at the lock vti of each case as the pump bench gave it before. The offsets at the lock vti are -117 ps at tt, -163 ps at ss, -40 C and 1.71 V, -80 ps at ss, 125 C and 1.71 V, -90 ps at ff, -40 C and 1.71 V and -53 ps at ff, 125 C and 1.71 V, against +11.1, +32.0, +4.1, +19.8 and -10.4 ps for the unchanged cell (the same decks at tt and at ss and -40 C, the pump bench at the others). The ff figures are read by the bench's own measure, and the others are straight-line fits of net charge against the five offsets run, since their charge keeps one sign over those offsets. The spread between the cases grew from 42 ps to about 110 ps, and at 0.35 V the offset reaches -168 to -254 ps. Driver sizes can move every case together but cannot take out a spread of that size, so cp_int is unchanged and the pump bench was not run with this drive. Each added gate has its own delay, which follows process and temperature, so the interlock adds to the switches' threshold dependence instead of removing it. The two attempts suggest that the switch-over must be timed by the switches' own gate crossing, for example a steering pair on complementary gates that cross where both switches conduct, or switches with more overdrive at mid-window (low-threshold devices). Neither has been tried.

Low-threshold switches in the integral pump
   This is the third attempt at the static_offset_crossings row. The switch-over charge comes from the part of each gate edge in which neither switch of a pair conducts. The source and sink nodes follow out through the switches, so at mid-window they sit near 0.85 V, and with the body effect a regular switch conducts only with its gate a few hundred millivolts from the far rail. Gates that cross near mid-supply then leave both switches of a pair off for part of each edge, and the length of that gap follows the thresholds from cold to hot. Low-threshold switches (nfet_01v8_lvt and pfet_01v8_lvt) were expected to shorten the gap at every case and so take most of its temperature dependence out. The pfet_01v8_lvt needs a length of at least 0.35 um.

   Three variants were run in short decks of the pump bench's static run with the cell's netlist edited (no mismatch), and the offsets are read at the lock vti of each case as before (the unchanged cell's figures are those of the previous note):

   ============================================  ===========  ===========  =======  ===========  ===========
   switches                                      ss, -40 C    ss, 125 C    tt       ff, -40 C    ff, 125 C
   ============================================  ===========  ===========  =======  ===========  ===========
   unchanged cell                                32.0 ps      4.1 ps       11.1 ps  19.8 ps      -10.4 ps
   M8 and M9 lvt, 6 by 0.15 um                   27.5 ps      3.6 ps       10.6 ps  18.0 ps      -10.0 ps
   all four lvt, M6 and M7 16 by 0.35 um         26.9 ps      -28.1 ps     -0.1 ps  -6.1 ps      -52.5 ps
   ============================================  ===========  ===========  =======  ===========  ===========

   The crossings are at 1.71 V. A first run with all four lvt and M6 and M7 at 32 by 0.35 um gave -22.2 ps at 0.85 V at tt (a straight-line fit of net charge against offset), against +13.4 ps for the unchanged cell, and its other cases were not run. With the NMOS switches alone the integral charge gains stayed within 0.978 and 1.047 at the five cases, but the spread of the offset fell only from 42.4 to 37.5 ps, so the cold crossings still fail. The gap is therefore not set by the NMOS switches' overdrive alone, and their thresholds were not measured separately. With lvt PMOS switches the spread grew to 79.4 ps and the window's upper end fails: at 1.35 V the offset is -28.2 to -98.7 ps over the five cases with 16 um switches (-77.1 ps at tt), and the zero-offset cycle carries +20.9 fC of up charge at tt with 32 um switches, against 0.2 fC for the unchanged cell. No variant holds 15 ps at the five cases, so cp_int is unchanged and the pump bench was not run with these switches. The steering pair on complementary gates that cross where both switches conduct is still untried.

Static offset read on ramps, not on the core's drive
   The pump bench fed both PFD inputs with identical 100 ps ramps through 50 ohm. The PFD's input devices switch away from vdd/2, so the zero of the integral pump's net charge moves with the edges that drive them. Without mismatch at ss, -40 C and 1.71 V the offset at 0.85 V read 32.0 ps on the ramps and 20.1 ps with refo from refbuf and fb from div8 under their own loads (pump bench, schematic). The bench now drives the PFD as the core does, places the reference edges from a short alignment run, and measures every delay at the PFD's inputs. With mismatch the unchanged integral pump then missed static_phase_error_crossings: 63.6 ps at tt, 125 C, 1.71 V and 61.0 ps at ff, 125 C, 1.71 V in the worst of 10 samples, and 36.2 ps at ss, -40 C, 1.71 V (``signoff sim`` of the pump bench, schematic). The mismatch samples are drawn in netlist order, so the sample that gave the worst case at the cold crossing in a deck of another device order is not the same sample here.

Integral pump's offset from its drivers, its follower and its currents
   This is the fourth attempt at static_offset_crossings and the first at static_phase_error_crossings. Three causes were split in short decks of the pump bench's static run with the new drive and cp_int's netlist edited, without mismatch unless stated:

   - The switch gates' drivers were two NANDs and two NORs, so the out and dump gates of a pair moved at different times at switch-on and at reset, and the switch-over charge followed the thresholds.
   - The dump amplifier's two five-transistor followers left the dump node 6 to 9 mV above out at 0.35 V and 9 to 12 mV below it at 1.35 V at the six crossings, a gain error near 16 mV/V. A switch in triode carries that step into out at every switch-over. With an ideal follower in its place the offsets at 0.35 and 1.35 V moved from -2.4 and 27.9 ps to 6.4 and 8.8 ps at ss, -40 C, 1.71 V (with the new drivers).
   - The up current ran 0.5 to 2% under the down current, with about 1% of random mismatch. With mismatch in cp_int alone, one sample moved the offset at 0.85 V by 8.9 ps at ss, -40 C, through about 1 uA more of up-down mismatch. M2 and M3, five units each, set most of that.

   Each switch gate now has its own driver of one form: an inverter with a header on hold, a footer on run, a clamp for the held level and a dummy clamp, so both gates of a pair carry the same load. The out and dump gates of a pair then move as mirror images at both ends of a pulse, and the charge of a pulse is the current times the PFD's pulse width, whatever the thresholds. The drivers alone brought the offset at 0.85 V to 4.6 to 9.1 ps at five crossings, against -16.7 to 16.2 ps before, but left 15 to 28 ps at 1.35 V. A folded-cascode stage with both input pairs now integrates the dump node's error on 2 pF and trims it through a common-source output beside the followers. In DC runs at the six crossings it holds the dump node within 0.4 mV of out over the window. M2 and M3 are four times larger, with M47, M4's units are 0.8% wider, which centres the up current on the down current at mid-window, and the dump capacitor is doubled to about 8 pF.

   Two versions were set aside. A two-stage follower alone, with Miller compensation and a class-A output in place of the five-transistor followers, slewed for tens of nanoseconds after any long single-pump interval, and the dump node stood 60 mV off out for 20 ns at the start of a run. Larger input pairs in the offset loop (80 by 2 um and 160 by 2 um) coupled the dump node's excursions into out through their gate capacitance and brought the integral pump's charge gains down to 0.89 at ss, -40 C, 1.71 V.

   In the clean-clone run of 6a7b972 (schematic, extracted div2), the worst of ten mismatch samples gives a static error of 29.6 ps over the six crossings (26.4 ps at ss, -40 C, 1.71 V) and 29.6 ps at the corners, the offset at the lock vti without mismatch is at most 6.0 ps at the crossings, the charge gains lie within 0.944 and 1.075 and int_to_unit_ratio within 5.10 and 5.11, and the loop bench's residual is at most 6.4 ps at the corners.

   The loop bench with the new cell first failed its own check at fast, with vti drifting -2.31 mV, and it did the same with the unchanged cell and the new pump bench (-2.22 mV). Its preruns end up to about 50 ppm off their aim, which the closed loop takes out of vti, about 1 mV at fast. A tighter prerun tolerance of 20 ppm was tried and not reached in five preruns, since each prerun's correction of the varactor gates moves the period by up to 1000 ppm. The step now starts with vti moved by the last prerun's error through Kvi, and the drift at fast is -1.29 mV (loop bench, schematic, clean-clone run of 6a7b972).

Loop filter and bias
--------------------

Buffers starved by regular PMOS
   pfet_01v8 needs about 1.4 V of source-gate voltage at these currents, so the buffers' loads starved and vb stuck at 1.0 V. The buffers' PMOS devices are now pfet_01v8_lvt.

Vp0 buffer noise
   The Vp0 buffer gave 15.5 nV/rtHz at 1 MHz, because its input pair's gm was low. The pair was widened, its tail raised to 140 uA and the divider filter capacitor to 20 pF (6.7 nV/rtHz at tt, 9.4 at slow).

Vp0 sink short at slow
   The Vp0 buffer could not sink the forced proportional current at slow. Its sink is now 360 uA and the output PMOS has L of 1 um.

Preset settling at slow
   C1 was still 6 mV from Vi0 after 0.9 us at slow. The Vi0 buffer's tail is now 80 uA and is switched by preset, so it draws nothing in normal operation.

Mirror compliance at slow
   The bias outputs lost 15% of their current near 0.6 V at ss, because the mirrors' saturation voltage was too large. The mirror unit is now 80 um by 4 um.

Beta multiplier current
   The beta multiplier first ran at 30 uA. Its resistor was lengthened to 22.2 um.

Oscillator bias followed temperature
   The beta multiplier's output rose about 0.4% a degree, so the oscillator's tail mirror gave 61 uA slow and cold (ss, 1.71 V, -40 C) and 184 uA fast and hot (ff, 1.71 V, 125 C) against 101 uA at tt. ivco and idiv now come from a current reference on vertical PNPs, Vbe/R1 in one loop and dVbe/R0 in another, weighted so that the sum holds flat over temperature. The bias bench gives 83.4 uA slow and cold, 107.0 uA fast and hot and 94.4 uA at tt.

Loop filter references followed the supply
   lpf divided vdd, so vb was 0.639 vdd and Vp0 0.472 vdd (639 and 472 mV/V). They now come from a second copy of the PNP reference inside lpf, weighted so that its current times a res_high_po is flat, into a resistor string. The lpf bench gives 27 mV/V for vb and 5.9 mV/V for Vp0 at slow, and vb within 1.136 to 1.158 V over the corners, the crossings and the supply range.

Second operating point of the first reference
   The first reference had one amplifier, with Vbe/R1 resistors across both PNP branches. At fast the operating point came out at half current with both PNPs nearly off (0.66 V on both emitters, where 0.85 V is right), because with the PNPs off both inputs follow the same resistor and the amplifier has nothing to correct. The dVbe loop and the Vbe/R1 loop now have an amplifier each, and the only other state, zero current, is left by the start-up.

Reference start-up slow at slow
   The Vbe/R1 loop's amplifier slewed about 14 pF of mirror gates with 6 uA of tail, so Vp0 settled 2.65 us after the supply ramp at slow. The tails now carry 25 uA, the start-up kicks both mirror gates, and the amplifier loads are sized like the mirror legs, which also removed a 2.8 mV systematic offset. Vp0 now settles in 1.59 us at slow.

Reference filters slower than the settle time
   The filters on the 0.85 V and 1.15 V references had time constants near 3.5 and 1.7 us. While preset is high, switches now bypass the Vp0 filter resistor and vb's output filter resistor, and the 1.15 V tap feeds the vb buffer directly, since vb is filtered after the buffer. The string carries 166 uA so that its 0.85 V tap charges the filter capacitor in about 0.1 us. The lpf bench gives 1.59 us for Vp0, 1.84 us for vti and 3.44 us for vb at slow from a cold start, where vb waits for the varactor gate nodes behind it.

vb buffer noise on the varactor gates
   The vb buffer gave 18.3 nV/rtHz at 1 MHz at slow, common to all four varactor gates. A 500 kohm and 20 pF filter after the buffer brings it to 3.6 nV/rtHz (bias bench, slow).

Power-down leakage fast and hot
   With the PNP reference the bias cell drew 1.04 uA with pd high at ff and 125 C, through the lvt mirror legs. The reference's sense legs are now a quarter leg each, which gives 0.95 uA against the bench's 1 uA.

Restart read during free running
   After pd, div2 can run free on idiv with its input held, so idiv ripples by about 14 uA and the bias bench read a failed restart from its last sample at fast. The restart check now takes the mean over the last microsecond.

Loop model and loop sizing
--------------------------

Wide integral mirror no longer below the phase margin limit
   With the model's varactor gate network, the planted fault of an integral mirror four times too wide gave a phase margin of 52.4 degrees at tt (model bench, schematic fits), above the 50 degree limit, and a closed-loop bandwidth of 5.02 MHz against at most 4.5 MHz. The fault is now caught by the bandwidth row. Its patch was also rebased on the integral pump's resized sink cascode, on which the old patch no longer applied. In the clean-clone sign-off run the fault was not counted as caught: bandwidth failed at tt (5.02 MHz) and fast (5.14 MHz), but at slow the model bench stopped because the faulty pump's net charge kept one sign over every offset of the static deck, so its static offset could not be found. Only the loop comparison uses that offset, since the cold start takes an ideal PFD, so the model bench no longer reads it.

Integral zero close to the crossover
   The main varactor was enlarged for the drift margin, so Kvi came out near 165 MHz/V at tt in place of the 65 MHz/V of the first plan. With the integral pump's 160 uA on C1 of 20 pF and the integral pump's measured charge gain of 1.71, the integral zero sat at 1.48 MHz against a crossover of 2.6 MHz, and the loop's equations with the tt block figures gave a phase margin of 52.5 degrees. C3 of 1 pF with R1 of 3.6 kohm and the 0.95 pF vtp load also put the vtp pole at 23 MHz, ten times the crossover where the plan asks for about five, so the reference ripple on vtp was filtered less than planned. Ii is now 80 uA (16 units of 5 uA), C1 23 pF (18 plates) and C3 3 pF (3 plates): the zero falls near fc/6 at 150 MHz/V and the pole near 11 MHz. With the delayed PFD reset (charge gains of 1.03 and 1.01) the model bench then gave 66.7 degrees and a closed-loop bandwidth of 3.84 MHz at tt after trim, with the integral zero at 0.35 MHz and the pole at 11.1 MHz.

Model PFD left a standing pump current
   The first behavioural PFD ended its reset as soon as either flip-flop state fell below half, so the states stopped near 0.35 of their swing and both pumps drove a standing current. In the nominal phase step the error wandered by 10 to 15 ps after settling, and one cycle in about twenty moved vti by 0.7 mV. The reset now holds until both states are near zero, and the pumps conduct only above 0.15 of a state's swing; the same step then stays within 1 ps after settling.

Model references added to R1
   The model's references first rose through 1 kohm and 200 pF, so the forced trim current also dropped across that resistor, and in the cold start at tt the model's trim forced vtp 0.214 V either side of Vp0 where the transistors force 0.170 V. The logic then chose ptrim 14 in place of about 17. Vp0, Vi0 and vb are now ideal sources in the model that rise with the same time constant.

Model's phase step against the transistors'
   Attempt 1 is the sign-off run of 2026-12-21 (100 transistor cycles, both steps taken about zero error). The model's overshoot missed the transistors' by 108% at tt and 67% at fast and its settling time by 215% and 41%, and at slow the transistors' step had no figure.

   Attempt 2 (loop bench at tt and slow, 220 transistor cycles, model against schematic) made three changes. The model's PFD sees the reference late by the integral pump's static offset at the lock vti, read from the pump deck that the bench runs (24.2 ps at tt, 1.9 ps at slow, 24.8 ps at fast), so the model rests where the transistors do: 25.2 ps against 23.8 ps at tt, and 1.6 ps against 4.3 ps at slow. Each varactor gate is held behind its coupling MIM capacitor and its bias resistor, both found in the oscillator's netlist and measured by a small deck (at tt, 5.52 pF of coupling on vti and 8.52 pF on vtp, and 1.97 uS of bias conductance on each, summed over each port's two gates), with the varactors taken as what the oscillator deck's port load leaves once the coupling is removed. Both steps are now taken about their own rest point, the mean of their last ten cycles. At tt the overshoot was 37.2 ps (model) against 58.1 ps (schematic), 36% apart, and the settling time 0.627 us against 0.665 us, 5.7% apart. At slow they were 46.3 ps against 11.4 ps (306%) and 0.742 us against 0.215 us (245%). At slow the transistors close the first cycles of the step more slowly than the model (472 ps against 451 ps after three cycles) and then barely overshoot, so the model's paths are too strong there for large errors. The cause is open. The model's error at rest also jumps by about 10 ps for single cycles at tt, where its time step grows while the pumps are idle, which moves its rest point by about 1 ps.

   Attempt 3 is the clean-clone sign-off run of 2026-12-22 (model against schematic), on the design with the split main varactor, the pumps' revised sink cascode and drivers, and the matched PFD input edges. The model's overshoot was 12.3% (tt), 34.7% (slow) and 12.9% (fast) away from the transistors', and its settling time 6.2%, 7.0% and 3.8% away. The settling row is met at every corner. The overshoot still misses at slow, where the transistors' step barely overshoots. The next clean-clone runs (of 64540ec and of 4a5cb2c, both on 2026-12-22 and 2026-12-23) changed nothing in the model or the loop but the drawn div2. With the schematic div2 the overshoot was 10.7%, 34.7% and 12.9% away, and with the extracted div2 27.9%, 20.1% and 45.1% (tt, slow, fast). The transistors' overshoot itself moved from 41.3 to 53.6 ps at tt and from 68.7 to 36.4 ps at fast between those runs, while the model's moved by less than 7 ps, so the transistors' overshoot of a 500 ps step (7 to 14%) changes by a third with the divider's few femtofarads of wiring. A figure that moves that much with so small a change cannot be matched by the model within 20%, and the row stays pending.

   The three attempts above measured transistor steps that did not start at rest (design review of the calibrated loop, T2), so the count of attempts starts again with the next one.

   Attempt 1 (loop bench at tt, slow and fast, model against schematic with the extracted div2) changed the comparison and not the model. The transistors now start from the band, ptrim and vti of the model's cold start with the RTL (band 4 and ptrim 18 at tt and slow, band 5 and ptrim 20 at fast) and are brought to rest by the preruns described under the loop bench's start, without the aim for vtp's lock shift, which came after these runs. The model's step starts at its own rest vti in the same codes, with its oscillator tables made at the loop deck's 8 ps time step, and both steps run for 220 cycles and are read about the mean of their last ten cycles. The overshoot was 49.2 ps (model) against 45.2 ps (schematic) at tt, 9.0% apart, and 62.3 against 66.6 ps at fast, 6.4% apart. The settling times were 0.637 against 0.609 us (4.6%) and 0.700 against 0.736 us (4.8%). At slow the overshoot was 28.8 against 16.1 ps (78.2%) and the settling time 0.490 against 0.160 us (206%), and the two steps rested at -9.7 ps (model) and -1.6 ps (schematic). These transistor runs still carried vtp's lock shift, which left vti 3.96, 8.2 and 2.96 mV (tt, slow, fast, cycle means) above its start at the end, largest at slow, where vtp rested 4.2 mV below Vp0. The design review had put the transistors near 71 ps (tt) and 100 ps (fast) once at rest and the model 45% low. With the codes of the RTL and this start, the model is within 10% at tt and fast, so nothing in the model was changed, and the miss at slow is not yet separated from the drift. Slow was not run again with the aim for vtp's lock shift. At tt with the aim (vti drift -0.21 mV) the transistors' overshoot rose to 57.4 ps against the model's 49.2 ps, 14.3% apart, and the settling time was 0.673 against 0.637 us, 5.2% apart, so both rows are met at tt. With the gate bypass at preset, the loop's equations with the gate networks and the shorter model bench merged in, the loop bench at all three corners (`signoff sim` of the loop bench on the merged revision 8b1ffa5, schematic with the extracted div2, aim for vtp's lock shift included, and the same figures to the last digit in the clean-clone sign-off run of 9a47f9b) started within 0.01% of its aim, with vti drifting 0.06, 1.51 and 0.20 mV (tt, slow, fast). The RTL chose band 4 and ptrim 16 at tt and slow, and band 5 and ptrim 19 at fast. The overshoot was 60.5 ps (model) against 65.7 ps (schematic) at tt, 35.0 against 39.3 ps at slow and 68.1 against 78.1 ps at fast, 7.9, 11.1 and 12.8% apart, and the settling times were 0.710 against 0.705 us, 0.613 against 0.658 us and 0.717 against 0.772 us, 0.7, 6.8 and 7.1% apart. Both agreement rows are met at every corner, so the miss at slow in the runs above came from the step's frequency error and not from the model.

Trim and lock time moved by the model's varactor gates
   With each varactor gate held behind its coupling capacitor and bias resistor, the forced vtp step of each 1024-cycle trim window divides partly onto the gate and returns over the gate's time constant, so the model's logic counts a smaller difference and chooses a higher ptrim, as the transistors would. The model bench (schematic fits, model) now gives ptrim 18 at tt (16 before), 17 at slow and 20 at fast (15 and 19), bandwidths of 4.06, 3.61 and 3.76 MHz (3.60, 3.32 and 3.58), phase margins of 66.8, 68.6 and 66.9 degrees, and lock times of 53.4, 54.5 and 52.6 us. At slow the logic now chooses band 4 where it chose band 5. The model's PFD first carried the static offset in the cold start as well, and at tt, where the offset is 24.2 ps, the phase error never came under 20 ps, so the lock time could not be measured. The cold start now uses an ideal PFD, since the lock time is set about zero error and the static offset is judged by the pump bench and the loop bench's residual. The slow figures above come from the run before that change (1.9 ps of offset).

Wide integral mirror fault with the varactor gates in the model
   With the planted fault of the wide integral mirror (Ii 271 uA at tt), the model bench with the new model gave a phase margin of 52.5 degrees at tt (ptrim 18) and 48.1 degrees at fast (ptrim 20), so phase_margin still fails at fast and the fault is caught there (signoff sim of the model bench on a patched copy, model). At slow the bench stopped before any figure, because the faulty integral pump's net charge keeps one sign over the offsets the pump deck tries, so the static offset that the model's PFD takes cannot be read.

Bandwidth and phase margin from the gains with the gates held
   The loop's equations took Kvp from the pump deck, which steps vtp inside its operating point, and Kvi from the slope of the oscillator tables, both with the varactor gates at their bias. Above the gates' corner (33 kHz on vtp and 75 kHz on vti at tt) each gate follows its port through the coupling capacitor, and only Cc/(Cc + Cv) of a step reaches the varactor, as the model deck already had it: 0.887 on vti and 0.889 on vtp at tt, 0.919 and 0.932 at slow, 0.850 and 0.848 at fast. The equations and the noise budget's transfer functions now carry each gate network. The model bench then gave 3.53 MHz and 67.6 degrees at tt, 3.45 MHz and 68.1 degrees at slow, and 3.27 MHz and 66.9 degrees at fast, where the clean-clone run of bb09dd0, with the gates held, had 4.04, 3.75 and 3.91 MHz and 66.8, 67.3 and 66.8 degrees. The model bench of the revision before this change, run at tt, gave the same fits and 4.04 MHz and 66.8 degrees. The jitter estimate at slow went from 525.5 to 517.0 fs. The bench now also steps the model deck by 500 ps from the cold start's codes and final vti, with the ideal PFD of the cold start, and compares it with the equations' own step. The deck overshot by 57.9 ps (tt), 44.3 ps (slow) and 72.9 ps (fast) against 52.8, 40.1 and 69.6 ps from the equations, 9.6%, 10.3% and 4.7% apart, and settled in 0.75, 0.91 and 0.66 us against 0.72, 0.76 and 0.68 us, 3.6%, 19.8% and 3.6% apart (signoff sim of the model bench at each corner).

Wide integral mirror fault judged with the gate networks
   With the gate networks in the equations, the planted fault of the wide integral mirror gave 4.52 MHz and 51.3 degrees at tt, 4.13 MHz and 56.1 degrees at slow, and 4.55 MHz and 45.9 degrees at fast (model bench on a patched copy, signoff sim at each corner). It misses the bandwidth row at tt and fast by less than 1% of the limit, and the phase margin row at fast by 4.1 degrees, so its entry now names phase_margin.

Logic
-----

Loss of lock missed after a reference step
   In the logic bench, a reference step of 5% left lol low and locked high: in the model with nominal parameters, band 4 reached the new 2.625 GHz with vti at its compliance limit (1.66 V), because the oscillator's table extends past the window's end, so every window still counted within one of 512. The case now steps the reference by 10%, beyond the reach of both paths, and lol is set with locked cleared (model, nominal parameters, one run).

Band search ahead of the varactor gates
   With the varactor gates biased through 1.12 Mohm (res_xhigh_po, 0.35 by 152 um), the vco bench gave gate time constants of 4.3 us (main) and 6.6 us (proportional) at slow. After a supply ramp the tank couples the gates up towards vdd, and the lpf bench with those resistors, run by hand at slow, took about 29 us to bring them within 5 mV of vb. The sequencer waited 8 us, so the band search would have counted while the gates still moved the oscillator, and a plain wait of 29 us would have pushed the model's lock time (49.3 us at tt and 51.4 us at slow with the 8 us wait) close to 60 us. Moving vb through lpf by 20 mV either way moved the oscillator by -399 MHz/V (band 4, tt, a hand run of the vco bench's deck), so 12 mV on the gates is one count of the band search, and the lpf bench now judges settling to 12 mV. The gate resistors are now 0.35 by 138 um (1.02 Mohm at tt, 1.17 Mohm at slow), the settle time is 1875 cycles (24 us), and each trim window is 1024 reference cycles with K halved to 543. The lpf bench gives 20.8 us at slow, 18.0 us at tt and 14.8 us at fast, and the vco bench gives gate time constants of 3.2 and 4.8 us at tt. The model bench gives a lock time of 52.7 us at slow (band 5, ptrim 16, 3.55 MHz, 65.7 degrees) and 52.9 us at tt (band 4, ptrim 18, 4.07 MHz, 66.6 degrees).

Logic flow
----------

Thin setup margin through the trim's additions
   The first run of the stock flow, with the platform's adder map, left 0.189 ns of setup slack at slow on the routed block. The path ran from the synchronised fb count through the window count, the count difference and the division's first remainder, three 12-bit additions in a row that the map had built as ripple chains of sky130_fd_sc_hd__fa cells, about 12 ns at ss, 100 C and 1.60 V. The flow's repair can only resize or buffer such cells. With the adder map cleared, ABC builds the same additions from gates, and the slack at slow rose to 2.241 ns, with the cell area at 12406 um2 against 11962 um2 and hold at fast 0.070 ns. A run with the map cleared and SETUP_SLACK_MARGIN raised from 0.1 to 1.0 gave the same figures to the last digit, so the map alone made the difference. All three runs were made by hand with ``flow/run.sh`` and timed with ``flow/timing.tcl``, at a HOLD_SLACK_MARGIN of 0.1 ns.

Phase-noise bench
-----------------

Frozen points stalled in gmin stepping
   The first noise deck held all twelve frozen points of the cycle as copies of the oscillator, each with its own bias and loop filter cells, in one circuit. Its operating point needed gmin stepping and took 54 s at slow, against 1.1 s for one copy. The deck now holds one point and runs once for each, with the offset and the carrier as the two points of one noise analysis, so the twelve points take about 14 s.

Kick phases bunched
   The kick trains were first laid out with the period of the gain runs, which use an 8 ps step. Trap integration at that step runs the oscillator about 0.13% slow, so the kicks walked 21.6 degrees a slot instead of 18 (slow). The layout now takes that slowing out, (w h)^2 / 12, which leaves the trains within 0.04% of the kick run's own period at every corner, and the analysis reads the period from the kick run's crossings before the first kick.

Negative switch noise at fast
   At fast the frozen-point noise run stopped on a negative channel noise of the bank's bit 0 switch (xm8, fully on in band 4), the kit's model giving a switch in deep triode a negative thermal noise. Its magnitude is about 0.01% of the total. The bench now counts such a device at its magnitude, names it in a note, and fails only if it would carry more than 1% of the total.

Varactor gates and vb moved the frequency
   With 100 kohm gate-bias resistors and vb taken from a divider of the supply, the phase-noise bench gave -109.5 dBc/Hz at 1 MHz at slow, half of it from frequency modulation by the gate resistors (-115.5 dBc/Hz) and by the vb buffer (-115.6 dBc/Hz). With the gates biased through 1 Mohm and vb from a PNP reference in the loop filter, filtered after its buffer, both fell below -147 dBc/Hz, and the bench gave -113.0 dBc/Hz at slow, now set by the cross pair (-114.5) and the coil (-119.7).

Varactor model overflow in the loop's operating point
   With the PNP reference in lpf, the first Newton steps of the whole loop's operating point drove vb far enough that the kit varactor's cosh overflowed, and the loop bench stopped on the error line. The solver recovered, but a run that prints an error is not taken. A nodeset of 1.15 V on vb in the loop deck removes it at tt, slow, fast and both crossings (prerun deck run by hand). signoff drops a .nodeset placed inside a cell's netlist, so the guess must sit in the deck.

Faster kick runs moved the impulse sensitivity
   To shorten the bench, the kick deck of the shaped core at slow was run by hand at a 3 ps step in place of 2 ps, with signoff's own settings. It took 55 s of CPU time against about 85 s, but the impulse sensitivity moved more than the figures allow: isf_rms 0.7618 to 0.7599, isf_dc -0.00664 to -0.00606 and isf_tail_rms 0.0762 to 0.0772 (schematic, slow, from the kick run alone). Device bypass (.option bypass=1) at 2 ps took 74 s and moved it too: isf_rms 0.7618 to 0.7647, isf_dc -0.00664 to -0.0113 and isf_tail_rms 0.0762 to 0.0788 (same run). The kick run stays at 2 ps without bypass. The bench's time was cut by running the twelve frozen points in one deck instead, which loads the kit's models once and gives the same noise data to the last digit.

Tail flicker read through the impulse sensitivity at fast
   At fast the tail capacitor costs 5.8 dB at 1 MHz (shaping_gain_db -5.8), and the tail device's and the tail bias's flicker carry 83% of the -113.4 dBc/Hz. The bench now also moves the tail current 1% up and 1% down in two static runs of the gain deck, by a current drawn from the tail node past the tail device, and takes the tail and tail-bias flicker as frequency modulation at that pushing. The frozen points are run once more with the tail alone weighted, so each device's noise current into the tail is read at the same states as the ISF figure. At fast (signoff sim of the phasenoise bench, schematic with the extracted div2, an estimate) the two agree on the mechanism: the flicker reaches the carrier as slow changes of the tail current through the dc part of the tail's sensitivity, which the tail capacitor creates (tail dc 0.379 against 0.003 without it), and a larger current lowers the frequency in both. They do not agree on its size. The static runs give -36.8 MHz/mA and the ISF's dc term -20.2 MHz/mA, so the modulation figures read 5.2 dB above the ISF's:

   .. list-table::
      :header-rows: 1

      * - Source at fast
        - Through the ISF (dBc/Hz)
        - As modulation at the static pushing (dBc/Hz)
      * - tail device flicker
        - -115.7
        - -110.5
      * - tail bias flicker
        - -119.7
        - -114.4

   The kicks read the phase within three periods of each kick, before the swing has settled at the new tail current, so the dc term likely leaves out the part of the pushing that comes through the amplitude. With the modulation figures in place of the ISF's the shaped core would read about -108.7 dBc/Hz at fast, against the -113.4 dBc/Hz that the bench prints. The fix is the one the swing needs in any case: the tail current is to be set from the amplitude by a peak detector and a tail-current DAC, so the pair stays near the edge of the current-limited regime at every corner.

Sign-off
--------

Sign-off over the hour
   The clean-clone run of 9a47f9b took 76 minutes on 8 cores (rimtank's rows 51 minutes, its three faults 24). Signoff started the benches in the order of the limits' rows, so the three loop runs began only after the vco and phasenoise runs and the pump bench's 30 mismatch samples, about 15 minutes in, and then ran 30 to 33 minutes each, about two thirds of that in the 220-cycle transistor step at 8 ps. A first change ran the loop deck and the loop bench's oscillator tables at 12 ps, and the vco bench's supply-pushing sine at 14 ps. In a `signoff sim` of the loop bench at tt with other simulations sharing the machine, the transistor step took about 17 minutes in place of 23, and hand runs of the vco bench's ripple deck at tt with signoff's own settings took 257 s in place of 415 s for the 1 MHz sine, giving -368.4 MHz/V against -372.6 MHz/V (1.1% apart). The clean-clone run of d0e9a82 still took 72.5 minutes: 49.4 for the rows, with the loop runs ending last, and 21 for the faults. In that run each fault's corners ran at most two at a time, so the bank-bits fault ran the whole vco bench (about 10.5 minutes a corner there) in two rounds, and the wide-mirror fault ran the model bench at tt and then at fast (8 and 6 minutes). The two faults now aim at short rows that guard the same parts: bank_steps on a new bank bench (an AC run of the oscillator cell in each band, under a second a corner) and integral_ratio on the pump bench (about 2 minutes a corner). With the bank bits reversed, step_least_ratio is -4.99, -4.97 and -5.01 at tt, slow and fast, against 0.95 to 1.00 without the fault. With the wide mirror, int_to_unit_ratio is 18.8 at tt and 19.4 at fast against 4.99 to 5.04; at slow the pump bench stops, because the faulty pump's net charge keeps one sign over the offsets that it tries, as the model bench did under the same fault. These fault figures come from `signoff sim` of each bench on a patched copy of the sources of 6aee54b (schematic, extracted div2 where held). The clean-clone run of 6aee54b took 50.0 minutes (rows 43.4, faults 5.0), but its faults check failed: at slow the pump bench exited before printing anything, so integral_ratio had no value there and signoff counted no item of the row as going from pass to fail. The pump bench now prints its other figures when no static offset can be read, and leaves only the offset and spur rows unmeasured; under the fault, integral_ratio is then 17.6 at slow (the same patched copy, `signoff sim` at slow). The clean-clone run of d28fcf0 took 49.2 minutes (rows 42.3, faults 5.4), with every fault caught.

Sign-off past the CI's two hours
   The clean-clone run of e67d3f1 did not finish within the CI's two hours: its spec check alone took 6845 s. static_phase_error_crossings adds ten mismatch samples at six crossings, so the pump bench ran 99 times, each about 3.6 minutes with eight runs sharing the machine (the run folders of a clean-clone run of the same revision here, which was stopped before it ended), and signoff starts the loop bench's runs only after all of them, then the gain bench's 33 runs. Five changes followed, each checked on runs of the pump bench at tt and its crossings with seven samples each, or on four single runs of the static deck: the static deck no longer sweeps the held pump's leakage, which no row read and which the held runs already carry at their own level; the static runs place one delay 100 ps either side of zero after the two cycles at zero delay, four cycles in place of six, which moved the offsets by at most 0.54 ps; they run at trtol=3, which moved the zero by at most 0.25 ps; the dc deck sweeps only the three levels that it reads (18 s in place of 70 s at tt); and the oscillator deck's four step runs last 10 ns in place of 14, which moved Kvp and Kvi by at most 1.1% over 114 runs. The trim's forced levels are printed by the model bench, which already ran that deck, and the project's rows now start with their longest runs. The clean-clone run of 6a7b972 then took 84.0 minutes on 8 cores (rows 76.3, faults 6.1), still over the hour: the pump bench ran 99 times at about 2.1 minutes (212 CPU minutes), the gain bench 33 times at about 3.5 minutes (115 CPU minutes), and the loop runs started 31 minutes in and ran 31 to 41 minutes.

   Three other cuts were tried and left out. Ten fixed gmin steps in place of ngspice's adaptive ones found the static deck's operating points in 2.6 to 4.9 s where the adaptive steps took 3.8 to 12.7 s (four samples), but in three of 21 samples at tt and its crossings both gmin and source stepping failed in the spur deck and the bench stopped. fb replayed from the waveform that div8 drove in the alignment run, with div8 idle, made a static run only about a third faster and moved the zero by up to 1.1 ps, since the alignment run's default tolerances record fb's edges with few points. Two delays alone, 100 ps either side, without the measured zero-delay cycle, moved the zero by up to 2.0 ps at tt and its crossings.
