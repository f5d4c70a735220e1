Leaf schematics
===============

Every leaf cell is an xschem sheet in ``xschem/``, drawn with the signal running from left to right, supplies at the top and ground at the bottom. The reason for each device's size is written beside it. Nets inside a cell that a testbench or a nodeset reaches (for example ``xvco.gmp`` or ``xlpf.vn``) are named on the wire, and every other net is named the same way so that the netlist keeps its names. xschem writes the devices in the order of the instances in the file, and that order is kept fixed because the mismatch samples are drawn in netlist order.

The sheets used to be written by a Python schematic writer from one description a cell. When each sheet was redrawn by hand, the netlist that xschem wrote from the old sheet was kept and compared with the one written from the new sheet, in two ways:

- a plain diff of the two netlists, which shows equal instance names, models, parameters, nets and order;
- netgen, with the kit's setup file (``netgen -batch lvs "CELL.ref.spice CELL" "CELL.new.spice CELL" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl``), which matches the connectivity. The kit's devices are black boxes to it here, so it does not compare their sizes.

These comparisons were run once, at the redrawing, and cannot be repeated since the writer is gone. The table gives the device and net counts of the netlist. The divide-by-2 is drawn in Magic as well, so the eight capacitors that stood for its wiring (Cw1 to Cw8, 2 to 10 fF) were left out of its drawn sheet, since the extracted layout carries that wiring. Its layout must match the sheet in signoff's lvs.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Nets
     - netgen
     - Netlist diff
   * - bias
     - 75
     - 35
     - Circuits match uniquely (59 devices and 26 nets after netgen merges parallel devices and the series chain R4 to R13)
     - empty
   * - c2c
     - 28
     - 12
     - Circuits match uniquely
     - empty
   * - cp_int
     - 90
     - 48
     - Circuits match uniquely, against the netlist that its present circuit was simulated from
     - not applicable, see below
   * - cp_prop
     - 116
     - 63
     - Circuits match uniquely
     - empty
   * - div2
     - 26
     - 18
     - Circuits match uniquely, against the old netlist without its eight wire-load capacitors
     - the eight wire-load capacitors only
   * - div8
     - 38
     - 25
     - Circuits match uniquely
     - empty
   * - lpf
     - 80
     - 35
     - Circuits match uniquely (73 devices after netgen merges the eight parallel PNPs QR2 to QR9)
     - empty
   * - pfd
     - 62
     - 28
     - Circuits match uniquely
     - empty
   * - refbuf
     - 19
     - 13
     - Circuits match uniquely
     - empty
   * - vco
     - 74
     - 37
     - Circuits match uniquely
     - empty

The integral pump was later redesigned as a SPICE netlist (symmetric switch drivers and an offset loop on the dump node), and its sheet was redrawn to that netlist. netgen matched the two uniquely, and each device's model, W, L, nf and mult (MF for the capacitors) was compared between them, paired by connectivity, with no difference. The new devices follow the old ones in the file, so the netlist order differs from that of the simulated netlist, and the mismatch samples are drawn in the sheet's order.

The test ``tests/test_sheets.py`` netlists nothing itself. It reads the netlists that ``make netlists`` writes and fails where a net reaches only one device pin and is no port, or where a port reaches no pin, which is what a wire that misses its pin leaves behind.
