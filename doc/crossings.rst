Crossings
=========

The specification's ranges allow corners that the three sign-off corners do not pair. Each block's shortest bench was run once at two of them, outside CI, through `signoff sim` with `--at`:

* slow and cold: `--corner slow --at temp=-40 --at vdd=1.71` (ss, resistors and capacitors high, -40 C, 1.71 V)
* fast and hot at low supply: `--corner fast --at temp=125 --at vdd=1.71` (ff, resistors and capacitors low, 125 C, 1.71 V)

Passives against transistors (for example ss devices with low resistors and capacitors) could not be run. `signoff sim` sets vdd, temp and .param values only. `--at res=low` adds `.param res=low` to the header, which ngspice rejects, and leaves the corner's resistor and capacitor models in place.

PFD and pumps
-------------

All figures are from the schematic netlists, without mismatch (`--samples 0`). The pump figures are from the pump bench, whose decks hold the PFD, both pumps, the loop filter and the bias cell, with the oscillator's gain and port loads measured in the same run.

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
     - 81.7
     - 42.6
     - at most 50 ps
   * - pump static_offset_ps at 0.35, 0.85 and 1.35 V
     - -19.6, 39.2, 81.7
     - -36.3, 9.2, 42.6
     - printed
   * - pump spur_dbc
     - -64.57
     - -71.10
     - at most -42 dBc
   * - pump charge_gain_worst
     - 1.157
     - 1.056
     - 0.9 to 1.1 (project row)
   * - pump vtp_force_up_v and vtp_force_dn_v, ptrim 3
     - 1.011 and 0.694
     - 1.005 and 0.678
     - inside 0.35 to 1.35 V
   * - integral pump DC current up and down at 0.85 V
     - 131.5 and 136.6 uA
     - 162.8 and 164.1 uA
     - printed
   * - kvp_mhz_per_v and kvi_mhz_per_v
     - 166.0 and 120.5
     - 306.4 and 181.9
     - printed

The PFD works at both crossings. Slow and cold misses two rows. The static error reaches 81.7 ps at the top of the window and 39.2 ps at its middle, because the integral pump's sink current exceeds its source current by 5.1 uA at 0.85 V and 6.7 uA at 1.35 V, and the 641 ps reset turns that into charge. The proportional pump's charge gain reads 1.157 at 20 ps with fb leading at 1.35 V, the case that also misses at the slow corner. Neither is mended yet (see the design failures, "Static error at the window's ends"). The case is proposed as a project row on the pump bench at the slow corner with `at = {temp = [-40]}`, holding static_error_ps to 50 ps and charge_gain_worst to 0.9 to 1.1, without mismatch samples.
