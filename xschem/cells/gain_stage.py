TITLE = 'gain stage, PMOS pair, cross-coupled loads closed through cap_cmim'
PORTS = ['VIN', 'VSS', 'FB', 'VREF', 'OUTP', 'OUTN', 'IB']

NOTES = [
    'Ratio product from the PDK matching data (NMOS delvto 7 mV um, factuo 0.5 % um).',
    'Each cross-coupled device and its diode share gate and drain voltage at DC, so r = 3/4 by fingers.',
    'sigma(dVt) = 7 mV * sqrt(1/10 + 1/7.5) = 3.4 mV. With gm/Id 13 (tt) to 15 (cold), sigma(r)/r = 4.4 to 5.1 %.',
    'Two independent ratios give sigma(r1 r2) = 6.2 to 7.2 %, so 3 sigma gives 0.5625 * 1.22 = 0.68, below 0.72.',
    'At DC every load is a diode (gain about 1), so offsets move the rest point by about 1 mV per mV only.',
]

# kind, name, nets in netlist order, sizes, reason
DEVICES = [
    ('pmos', 'M1', ['IB', 'IB', 'VIN', 'VIN'], 'l=1u w=4u ng=1', 'reference diode, 2 uA out of IB'),
    ('pmos', 'M2', ['CS', 'IB', 'VIN', 'VIN'], 'l=1u w=52u ng=13', 'tail 26 uA, wide for 0.25 V at slow_cold'),
    ('pmos', 'M3', ['OUTN', 'FB', 'CS', 'VIN'], 'l=0.45u w=64u ng=16', 'input pair, near weak inversion for gm'),
    ('pmos', 'M4', ['OUTP', 'VREF', 'CS', 'VIN'], 'l=0.45u w=64u ng=16', ''),
    ('nmos', 'M5', ['OUTP', 'OUTP', 'VSS', 'VSS'], 'l=1u w=10u ng=4', 'diode load, 10 um2 for matching'),
    ('nmos', 'M6', ['OUTN', 'OUTN', 'VSS', 'VSS'], 'l=1u w=10u ng=4', ''),
    ('nmos', 'M7', ['OUTP', 'XP', 'VSS', 'VSS'], 'l=1u w=7.5u ng=3', 'cross-coupled, 3 of 4 fingers, ratio 0.75'),
    ('nmos', 'M8', ['OUTN', 'XN', 'VSS', 'VSS'], 'l=1u w=7.5u ng=3', ''),
    ('cap', 'C1', ['OUTN', 'XP'], 'w=18e-6 l=18e-6', 'cross coupling, 0.5 pF against 20 fF of gate'),
    ('cap', 'C2', ['OUTP', 'XN'], 'w=18e-6 l=18e-6', ''),
    ('rhigh', 'R1', ['XP', 'OUTP'], 'w=0.5e-6 l=735e-6', '2 Mohm to own drain, corner 160 kHz'),
    ('rhigh', 'R2', ['XN', 'OUTN'], 'w=0.5e-6 l=735e-6', ''),
    ('pmos', 'M9', ['OUTP', 'IB', 'VIN', 'VIN'], 'l=1u w=2u ng=1', 'swing clamp, 1 uA keeps each side on'),
    ('pmos', 'M10', ['OUTN', 'IB', 'VIN', 'VIN'], 'l=1u w=2u ng=1', ''),
]
