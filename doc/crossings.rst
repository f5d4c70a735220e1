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

The pfd and pump benches were run through ``signoff sim`` at slow and cold and at fast and hot, without mismatch (``--samples 0``), on the schematic netlists. The pump figures below are from a second run of the pump bench, made after the integral pump's cascoded mirrors, the retimed dump switches, the split varactor and the bench's truncation-error step were in place. The pfd figures are from the first run, and the pfd cell has not changed since. The two cases with the passives crossed against the transistors were not run for either bench. The pump decks hold the PFD, both pumps, the loop filter and the bias cell, with the oscillator's gain and port loads measured in the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow and cold
     - fast and hot, 1.71 V
     - Limit
   * - pfd reset_ps
     - 641.3
     - 412.6
     - printed
   * - pump static_error_ps (worst of the window's middle and ends)
     - 34.0
     - 25.3
     - at most 50 ps
   * - pump static_offset_ps at 0.35, 0.85 and 1.35 V
     - 10.6, 32.0, 34.0
     - -25.3, -6.9, -19.2
     - printed
   * - pump spur_dbc
     - -69.57
     - -66.79
     - at most -42 dBc
   * - pump charge_gain_worst
     - 1.054
     - 1.054
     - 0.9 to 1.1 (project row)
   * - pump vtp_force_up_v and vtp_force_dn_v, ptrim 3
     - 1.011 and 0.695
     - 1.005 and 0.678
     - inside 0.35 to 1.35 V
   * - integral pump DC current up and down at 0.85 V
     - 67.1 and 68.4 uA
     - 80.7 and 81.4 uA
     - printed
   * - kvp_mhz_per_v and kvi_mhz_per_v
     - 169.0 and 131.7
     - 291.1 and 190.0
     - printed

The PFD and both pumps meet every row at both crossings. In the first run, before the pump's repairs, slow and cold missed two rows: the static error reached 81.7 ps at the top of the window, because the integral pump's sink current exceeded its source current by 5.1 uA at 0.85 V, and the proportional pump's charge gain read 1.157 at 20 ps with fb leading at 1.35 V (see the design failures, "Static error at the window's ends"). The integral pump's sink and source now differ by at most 1.4 uA at 0.85 V at these crossings.

Static offset at the lock vti
-----------------------------

The pump bench prints the integral pump's static offset at the lock vti without mismatch (static_offset_lock_ps), which the rows static_offset (every corner) and static_offset_crossings (-40 C and 125 C at 1.71 V, at every corner) hold to 15 ps, so the lock rows keep 5 ps for the rest of the loop. The lock vti is where band 4 reaches 2.5 GHz on the line through the oscillator deck's two vti points about Vi0, and the offset there is interpolated between the static run's three levels, as the loop model takes it. The figures below are from ``signoff sim signoff/rimtank.toml pump --corner CORNER --samples 0`` at tt, slow and fast, which also runs the row's crossings of each corner, on the schematic netlists.

.. list-table::
   :header-rows: 1

   * - Case
     - lock_vti_v
     - static_offset_lock_ps
     - static_offset_ps at 0.35, 0.85 and 1.35 V
     - static_error_ps
     - spur_dbc
     - charge_gain_worst
   * - tt
     - 0.820
     - 11.1
     - -0.7, 11.8, -2.4
     - 11.8
     - -71.03
     - 1.051
   * - tt, -40 C, 1.71 V
     - 0.798
     - 23.0
     - 8.5, 24.7, 23.0
     - 24.7
     - -69.04
     - 1.046
   * - tt, 125 C, 1.71 V
     - 0.918
     - 1.5
     - -15.1, 1.2, -18.6
     - 18.6
     - -67.86
     - 1.052
   * - slow (ss, 125 C, 1.71 V)
     - 0.949
     - 4.1
     - -10.4, 8.9, -15.5
     - 15.5
     - -70.68
     - 1.048
   * - ss, -40 C, 1.71 V
     - 0.855
     - 32.0
     - 10.5, 32.0, 34.5
     - 34.5
     - -69.69
     - 1.060
   * - fast (ff, -40 C, 1.89 V)
     - 0.907
     - 10.8
     - 4.2, 11.7, 4.4
     - 11.7
     - -75.58
     - 1.043
   * - ff, -40 C, 1.71 V
     - 0.902
     - 19.8
     - 8.5, 20.4, 14.6
     - 20.4
     - -71.21
     - 0.952
   * - ff, 125 C, 1.71 V
     - 0.995
     - 10.4
     - -25.3, -6.9, -19.2
     - 25.3
     - -66.76
     - 1.053

The tt figures and its crossings come from ``signoff sim signoff/rimtank.toml pump --corner tt --samples 4 -j 1``, whose four mismatch samples gave static_offset_lock_ps of 4.3 to 20.3 ps, static_error_ps of 6.5 to 21.9 ps, spur_dbc of -72.35 to -65.06 and charge_gain_worst of 1.048 to 1.054. The row misses at -40 C and 1.71 V at every corner, and stands pending (see the design failures, "Static offset following temperature"). The line through the two vti points puts the lock at slow 0.13 V below the 1.075 V at which the loop model's cold start settles, and the offset interpolated at 1.075 V is -2.1 ps, so the row holds there either way.

Closed loop at the cold crossing
--------------------------------

The loop bench was run once at ss, -40 C and 1.71 V (``signoff sim signoff/rimtank.toml loop --corner slow --at temp=-40 --at vdd=1.71``, schematic netlists with the extracted div2, revision 9a47f9b). The model's cold start with the RTL chose band 4 and ptrim 26. The transistor loop started 499 ppm below 2.5 GHz against an aim of 509 ppm (vtp's lock shift there is -8.1 mV), and vti drifted -0.07 mV over the run, so the step started at rest.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - residual_ps
     - 19.96
   * - rest of the phase error (schematic_rest_ps)
     - 19.58
   * - overshoot, transistors and model (ps)
     - 33.95, 22.43
   * - settling, transistors and model (us)
     - 0.599, 0.403
   * - power_mw
     - 11.40

The loop rests 19.6 ps behind the reference. The pump bench puts the integral pump's static offset at 32.0 ps at its own estimate of the lock vti there (0.855 V), while this loop holds vti near 0.96 V, where the offset was not read. residual_ps meets the lock rows' 20 ps by 0.04 ps. The lock rows are judged in CI at the three corners only, and static_offset_crossings, which would keep them with margin here, stands pending. The model's step differs from the transistors' by 33.9% in overshoot and 32.8% in settling at this crossing, where ptrim is 26 against 16 at the corners. The agreement rows are judged at the corners only, so this is recorded and not gated.
