* loop filter of the spur and force decks, after pump_circuit.spice so that the shared cells draw alike
Xlpf vtp vti vb preset vdd vss lpf
