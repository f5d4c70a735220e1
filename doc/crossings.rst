Crossings
=========

The sign-off corners pair ss with 125 C and res and cap high, and ff with -40 C and res and cap low, so a block whose figure follows temperature and process in opposite directions can look steady at every corner and still fail between them. The bias, loop filter and divider benches were therefore run once, outside CI, at the two crossings of process and temperature that the specification's ranges allow:

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors
     - Passives
     - Temperature
     - Supply
     - Run
   * - slow and cold
     - ss
     - high
     - -40 C
     - 1.71 V
     - ``signoff sim signoff/rimtank.toml BENCH --corner slow --at temp=-40 --at vdd=1.71 -j 1``
   * - fast and hot
     - ff
     - low
     - 125 C
     - 1.71 V
     - ``signoff sim signoff/rimtank.toml BENCH --corner fast --at temp=125 --at vdd=1.71 -j 1``
   * - ss, low passives
     - ss
     - low
     - 125 C
     - 1.71 V
     - by hand, see below
   * - ff, high passives
     - ff
     - high
     - -40 C
     - 1.89 V
     - by hand, see below

``--at res=low`` does not cross the passives against the transistors: it only writes ``.param res=low`` into the header, and the deck then fails. A scratch configuration that includes ``signoff/rimtank.toml`` and adds the two corners (see Oscillator) does, and the oscillator's cases were run that way. The bias, loop filter and divider cases were run before that was found, by calling the bench modules directly (``python3 -m benches.BENCH``) with the SIGNOFF variables set by hand and a copy of the corner's header in which the resistor and capacitor include lines were swapped. Those are not signoff runs.

Every figure below is from the schematic netlists of this revision, one run each, with the corners beside them for comparison.

Bias
----

The oscillator's tail reference (ivco) and the divider's (idiv) are mirrored from a current reference on vertical PNPs, Vbe/R1 plus dVbe/R0, weighted so that the current holds flat over temperature. The spread that is left is the res_high_po corner spread (about 13% either way), because the current is a voltage over that resistor.

.. list-table::
   :header-rows: 1

   * - Case
     - ivco_ua
     - idiv_ua
     - irefp_ua
     - pd_supply_ua
     - startup_us
   * - tt
     - 94.4
     - 95.1
     - 25.2
     - 0.016
     - 2.34
   * - slow
     - 82.2
     - 83.0
     - 20.1
     - 0.231
     - 2.90
   * - fast
     - 108.6
     - 109.4
     - 31.6
     - 0.009
     - 1.88
   * - slow and cold
     - 83.4
     - 84.1
     - 21.8
     - 0.001
     - 3.13
   * - fast and hot
     - 107.0
     - 108.0
     - 26.4
     - 0.954
     - 2.01
   * - ss, low passives
     - 109.3
     - 110.7
     - 26.7
     - 0.086
     - 2.21
   * - ff, high passives
     - 81.5
     - 82.0
     - 23.7
     - 0.213
     - 2.58

ivco stays within 14.6% of the middle of its range (95.4 uA) in every case, where the beta multiplier gave 61 uA slow and cold and 184 uA fast and hot. The pump references (irefp, irefi) are still vdd/2 over res_high_po, so they follow the supply and the resistor corner as before. The bench's own power-down limit of 1 uA is met fast and hot with 5% to spare, because the lvt mirrors leak there.

Loop filter
-----------

vb, Vp0 and Vi0 come from a second copy of the PNP reference inside lpf, weighted so that its current times a res_high_po holds flat over temperature, and driven into a resistor string. Settling is from a supply ramp with preset high and every node at zero, to within 5 mV of the value at the end of preset. The gates are the four varactor gate nodes of the oscillator, through this revision's 100 kohm gate resistors.

.. list-table::
   :header-rows: 1

   * - Case
     - vb_v
     - Vp0 (V)
     - Vi0 (V)
     - vb (mV/V)
     - Vp0 (mV/V)
     - Vi0 (mV/V)
     - vp0, vti settle (us)
     - vb, gates settle (us)
   * - tt
     - 1.152
     - 0.852
     - 0.849
     - 24
     - 4.5
     - 19
     - 1.11, 1.36
     - 2.45, 3.36
   * - slow
     - 1.152
     - 0.854
     - 0.850
     - 27
     - 5.9
     - 21
     - 1.59, 1.84
     - 3.44, 4.54
   * - fast
     - 1.140
     - 0.841
     - 0.840
     - 22
     - 3.4
     - 18
     - 1.10, 1.10
     - 1.72, 2.44
   * - slow and cold
     - 1.153
     - 0.855
     - 0.850
     - 23
     - 2.7
     - 18
     - 1.49, 2.11
     - 3.17, 4.22
   * - fast and hot
     - 1.137
     - 0.842
     - 0.839
     - 28
     - 7.5
     - 22
     - 1.86, 1.91
     - 2.80, 3.58
   * - ss, low passives
     - 1.152
     - 0.856
     - 0.850
     - 29
     - 3.7
     - 23
     - 1.61, 1.71
     - 2.75, 3.37
   * - ff, high passives
     - 1.139
     - 0.840
     - 0.840
     - 21
     - 3.3
     - 17
     - 1.22, 1.36
     - 2.12, 3.28

The voltages are at the case's own supply. vb stays within 1.136 to 1.158 V and Vp0 within 0.840 to 0.856 V over every case and supply. With the oscillator's gate resistors at 1.12 Mohm (res_xhigh_po, 0.35 by 152 um, put into the same deck by hand at slow) the gates settle in 29.2 us, while vb, Vp0, Vi0 and vti settle as in the table. The cell now holds 1.02 Mohm (0.35 by 138 um), and the lpf bench judges settling to 12 mV, one count of the band search. These crossings have not been run again since.

Dividers
--------

The divide-by-16 chain takes idiv from the bias cell at the corner.

.. list-table::
   :header-rows: 1

   * - Case
     - f_max_ghz
     - idiv_ua
     - div2_ma
   * - tt
     - at least 8.0
     - 95.1
     - 1.40
   * - slow
     - 6.50
     - 83.0
     - 1.18
   * - fast
     - at least 8.0
     - 109.4
     - 1.62
   * - slow and cold
     - 4.125
     - 84.1
     - 1.20
   * - fast and hot
     - at least 8.0
     - 108.0
     - 1.55
   * - ss, low passives
     - 6.375
     - 110.7
     - 1.44
   * - ff, high passives
     - at least 8.0
     - 82.0
     - 1.23

The sweep stops at 8 GHz. Slow and cold is the weakest case, still above the 2.75 GHz of the divider margin. div2_ma no longer holds idiv, which now comes from the bias cell's own supply.

Oscillator
----------

The oscillator bench takes ivco, idiv, vb and Vp0 from the bias and lpf cells at the case's supply and temperature, so every figure below includes the bias spread of the tables above. The two crossings of process and temperature were run through ``signoff sim`` with ``--at``. The two crossings of passives against transistors were also run through ``signoff sim``, with a scratch configuration that includes ``signoff/rimtank.toml`` and adds two corners, ``ss_rc_low`` (process ss, res and cap low, 125 C, 1.71 V) and ``ff_rc_high`` (process ff, res and cap high, -40 C, 1.89 V). The header that signoff wrote for them includes the rescap files of the named passives corner, so these are signoff runs:

.. code-block:: toml

   include = "signoff/rimtank.toml"

   [[corner]]
   name = "ss_rc_low"
   process = "ss"
   vdd = 1.71
   temp = 125
   res = "low"
   cap = "low"

   [[corner]]
   name = "ff_rc_high"
   process = "ff"
   vdd = 1.89
   temp = -40
   res = "high"
   cap = "high"

Each case was run once on the schematic netlists (``signoff sim CONFIG vco --corner NAME [--at ...]``). The limits are at most 2.45 GHz for f_low_ghz, at least 2.55 GHz for f_high_ghz, at least 20% for overlap_pct and at least 0 V for drift_worst_v.

.. list-table::
   :header-rows: 1

   * - Case
     - f_low_ghz
     - f_high_ghz
     - overlap_pct
     - drift_worst_v
     - swing_v
     - tail_ma
     - stress_v
     - kvi, kvp (MHz/V)
     - kvp_force_ratio
   * - tt
     - 2.2875
     - 2.7251
     - 66.3
     - 0.240
     - 0.437
     - 2.83
     - 1.842
     - 173, 250
     - 0.954
   * - slow
     - 2.2424
     - 2.7171
     - 58.7
     - 0.159
     - 0.272
     - 2.47
     - 1.751
     - 159, 263
     - 0.937
   * - fast
     - 2.3147
     - 2.6844
     - 70.7
     - 0.303
     - 0.592
     - 3.23
     - 1.921
     - 144, 199
     - 0.969
   * - slow and cold
     - 2.2714
     - 2.7041
     - 52.8
     - 0.127
     - 0.518
     - 2.54
     - 1.761
     - 130, 169
     - 0.975
   * - fast and hot
     - 2.2793
     - 2.7080
     - 74.4
     - 0.156
     - 0.331
     - 3.14
     - 1.746
     - 189, 289
     - 0.951
   * - ss, low passives
     - 2.4433
     - 2.8945
     - 67.0
     - 0.137
     - 0.443
     - 3.23
     - 1.764
     - 186, 239
     - 0.966
   * - ff, high passives
     - 2.1437
     - 2.5574
     - 64.0
     - 0.153
     - 0.413
     - 2.44
     - 1.917
     - 137, 226
     - 0.950

Supply pushing lies between -24 and -6 MHz/V (ss with low passives and fast), and the start-up from the bench's kick to 90% of the settled swing takes at most 6.9 ns (slow). vb reads 1.131 to 1.148 V at the oscillator.

The main varactor is split into two halves on each side, with their gates 0.2 V above and below vb (see the design failures, "Drift margin fast and hot"). In the earlier run of these crossings, before the split, the drift margin failed fast and hot with -0.103 V and held slow and cold by 16 mV, because the C-V step of a single varactor lies in the upper half of the window with ff devices and in the lower half with ss devices. The split makes the case with the least margin slow and cold, with 0.127 V. Kvi now spans 130 to 189 MHz/V over the cases, against 119 to 190 MHz/V in that run. The closed transistor loop has been run with the split varactor at the three corners only (the sign-off run given in the README), not at these crossings.

The passives crossings meet every row, range_low by 6.7 MHz with ss devices and low passives (band 0 at vti 0.35 V) and range_high by 7.4 MHz with ff devices and high passives (band 7 at vti 1.35 V). The bias current follows the resistor corner there (109 and 81 uA), and the tail current and swing with it.

PFD and pumps
-------------

The pump figures below are from the clean-clone run of 6a7b972 (2026-12-25), which runs the pump bench at both temperature ends of every corner at 1.71 V, with ten fixed-seed mismatch samples (row static_phase_error_crossings) and without mismatch (row static_offset_crossings), on the schematic netlists with the extracted div2. The pump decks drive the PFD as the core does, from refbuf and div8 under their own loads, with both pumps, the bias cell and, in the spur run, the loop filter, and the oscillator's gain and port loads are measured in the same run. The charge gains and DC currents come from the gain bench, which CI runs at the corners alone; it was run at these two crossings without mismatch by ``signoff sim signoff/rimtank.toml gain --corner slow,fast --at temp=-40,125 --at vdd=1.71 --samples 0`` on the same revision (schematic). The pfd figures are from an earlier ``signoff sim`` of the pfd bench at these crossings, before the integral pump's present cell; the pfd cell has not changed since, and at the corners its reset moved by at most 0.1 ps with the new pump in the clean-clone run. The two cases with the passives crossed against the transistors were not run for either bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C, 1.71 V
     - ff, 125 C, 1.71 V
     - Limit
   * - pfd reset_ps (earlier run)
     - 641.3
     - 412.6
     - printed
   * - pump static_error_ps, worst of the window's middle and ends, without mismatch
     - 8.1
     - 2.2
     - printed
   * - pump static_error_ps, worst of ten mismatch samples
     - 26.4
     - 24.9
     - at most 50 ps
   * - pump static_offset_ps at 0.35, 0.85 and 1.35 V, without mismatch
     - 4.6, 5.9, 8.1
     - -2.2, 2.0, -1.9
     - printed
   * - pump spur_dbc, without mismatch and worst of ten samples
     - -65.87, -61.08
     - -70.88, -64.98
     - at most -42 dBc
   * - gain charge_gain_worst, without mismatch
     - 1.066
     - 0.956
     - 0.9 to 1.1 (project row at the corners)
   * - gain, integral pump DC current up and down at 0.85 V
     - 68.7 and 69.3 uA
     - 84.4 and 84.2 uA
     - printed
   * - pump kvp_mhz_per_v and kvi_mhz_per_v, without mismatch
     - 167.8 and 131.6
     - 295.7 and 189.7
     - printed

Without mismatch, the PFD and both pumps meet every row at both crossings. With mismatch, the static phase error is at most 26.4 ps at ss, 1.71 V and -40 C, and at most 29.6 ps over the six crossings (at ss, 125 C, 1.71 V, which is the slow corner itself), against 50 ps. The trim's forced levels of vtp are printed by the model bench, which was not run at these crossings.

Static offset at the lock vti
-----------------------------

The pump bench prints the integral pump's static offset at the lock vti without mismatch (static_offset_lock_ps), which the rows static_offset (every corner) and static_offset_crossings (-40 C and 125 C at 1.71 V, at every corner) hold to 15 ps, so the lock rows keep 5 ps for the rest of the loop. The lock vti is where band 4 reaches 2.5 GHz on the line through the oscillator deck's two vti points about Vi0, and the offset there is interpolated between the static run's three levels, as the loop model takes it. The figures below are from the clean-clone run of 6a7b972, without mismatch, on the schematic netlists with the extracted div2.

.. list-table::
   :header-rows: 1

   * - Case
     - lock_vti_v
     - static_offset_lock_ps
     - static_offset_ps at 0.35, 0.85 and 1.35 V
     - static_error_ps
     - spur_dbc
   * - tt
     - 0.820
     - 2.8
     - 0.7, 3.0, 2.0
     - 3.0
     - -68.73
   * - tt, -40 C, 1.71 V
     - 0.794
     - 3.7
     - 3.4, 3.7, 5.8
     - 5.8
     - -64.34
   * - tt, 125 C, 1.71 V
     - 0.920
     - 3.0
     - -2.0, 3.3, 0.8
     - 3.3
     - -71.06
   * - slow (ss, 125 C, 1.71 V)
     - 0.951
     - 3.9
     - -1.7, 4.1, 3.1
     - 4.1
     - -70.23
   * - ss, -40 C, 1.71 V
     - 0.853
     - 6.0
     - 4.6, 5.9, 8.1
     - 8.1
     - -65.87
   * - fast (ff, -40 C, 1.89 V)
     - 0.900
     - 3.2
     - 2.2, 3.5, 0.6
     - 3.5
     - -72.24
   * - ff, -40 C, 1.71 V
     - 0.895
     - 3.0
     - 2.0, 3.0, 3.2
     - 3.2
     - -68.07
   * - ff, 125 C, 1.71 V
     - 0.996
     - 0.8
     - -2.2, 2.0, -1.9
     - 2.2
     - -70.88

The rows hold at every case, with at most 6.0 ps at ss, -40 C and 1.71 V. They judge the runs without mismatch. With mismatch, which no row on this figure judges, the worst of the ten samples gives static_offset_lock_ps of 16.0 ps at tt, 19.7 and 14.7 ps at its cold and hot crossings, 18.3 ps at slow, 25.0 ps at ss, -40 C, 9.9 ps at fast, and 14.1 and 15.1 ps at ff, -40 C and 125 C (same run).

Closed loop at the cold crossing
--------------------------------

The loop bench was run once at ss, -40 C and 1.71 V (``signoff sim signoff/rimtank.toml loop --corner slow --at temp=-40 --at vdd=1.71``, schematic netlists with the extracted div2, revision 69c5183, whose benches and cells are those of the clean-clone run of 6a7b972). The model's cold start with the RTL chose band 4 and ptrim 24. The transistor loop started 651 ppm below 2.5 GHz against an aim of 704 ppm (vtp's lock shift there is -11.3 mV), and vti drifted 0.70 mV over the run, so the step started at rest.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - residual_ps
     - 2.27
   * - rest of the phase error (schematic_rest_ps)
     - -1.65
   * - overshoot, transistors and model (ps)
     - 35.80, 27.35
   * - settling, transistors and model (us)
     - 0.658, 0.563
   * - power_mw
     - 11.60

The loop rests within 2.3 ps of the reference, against 20 ps for the lock rows, which CI judges at the three corners. The model's step differs from the transistors' by 23.6% in overshoot and 14.4% in settling at this crossing, where ptrim is 24 against 15 and 16 at slow and tt. The agreement rows are judged at the corners only, so the 23.6% against their 20% is recorded here and not gated.
