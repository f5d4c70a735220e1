Design failures
===============

Each entry is a failure met while building rimtank, with its cause and the fix that was made.

Loop bench
----------

Time step stalled at a reference edge
   The transistor loop stopped with "timestep too small" at 62 ns, and a mixed loop (behavioural oscillator, transistor dividers) at 74 ns and 80 ns, each time exactly at a breakpoint of the reference's pulse source after about ten cycles. The failing node named in the log changed from run to run (a band-code source, the hold source, the reference source). The reference is now a smooth source, tanh(22.4 sin(2 pi f t)), whose 10% to 90% edges take the same 100 ps and which sets no breakpoints. The same decks then ran to the end with trap integration and unchanged tolerances.

Behavioural oscillator started too slowly
   The behavioural oscillator's start-up kick put its resonator at 1e-4 of full amplitude, so it took about 45 ns to build up and the divider gave a single edge before the pumps were enabled at 40 ns. The kick now puts the resonator near full amplitude within 20 ps.
