TANK_PEAK = 0.45
SOURCE_OHMS = 50
TANK_LOAD = 50e-15


def bits(value, width):
    """Code bits, least significant first."""
    return [(value >> index) & 1 for index in range(width)]


def tank(vdd, frequency):
    """Differential sine at the tank's common mode, through a source impedance and the tank's wiring."""
    return f"""* tank stand-in
Vtankp tankp_src 0 dc {vdd} sin({vdd} {TANK_PEAK} {frequency:.6e} 0 0 0)
Vtankn tankn_src 0 dc {vdd} sin({vdd} {TANK_PEAK} {frequency:.6e} 0 0 180)
Rtankp tankp_src tankp {SOURCE_OHMS}
Rtankn tankn_src tankn {SOURCE_OHMS}
Ctankp tankp 0 {TANK_LOAD:.3e}
Ctankn tankn 0 {TANK_LOAD:.3e}
"""
