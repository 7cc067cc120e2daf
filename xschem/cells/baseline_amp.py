TITLE = 'baseline amplifier, class A, two stages'
PORTS = ['VIN', 'VSS', 'VREF', 'FB', 'PG', 'VOUT', 'IB', 'ENA']

NOTES = [
    'The first stage has diode loads so that PG is the only slow node.',
    'A high-impedance first stage would add a second integrator inside the PG to VOUT Miller loop.',
]

# kind, name, nets in netlist order, sizes, reason
DEVICES = [
    ('pmos', 'MBIAS', ['IB', 'IB', 'VIN', 'VIN'], 'w=8u l=2u ng=1', '2 uA reference diode, one unit'),
    ('pmos', 'MTAIL', ['TAIL', 'IB', 'VIN', 'VIN'], 'w=32u l=2u ng=4', '4 units, 8 uA'),
    ('pmos', 'MINFB', ['DRAIN_FB', 'FB', 'TAIL', 'TAIL'], 'w=40u l=1u ng=4', 'same pair as the error amplifier'),
    ('pmos', 'MINREF', ['DRAIN_REF', 'VREF', 'TAIL', 'TAIL'], 'w=40u l=1u ng=4', ''),
    ('nmos', 'MDIODEFB', ['DRAIN_FB', 'DRAIN_FB', 'VSS', 'VSS'], 'w=64u l=16u ng=8', 'mirror input, carries 4 uA of signal side plus 16 uA'),
    ('nmos', 'MDIODEREF', ['DRAIN_REF', 'DRAIN_REF', 'VSS', 'VSS'], 'w=16u l=16u ng=2', '4 uA at the same density'),
    ('pmos', 'MSHIFT', ['DRAIN_FB', 'IB', 'VIN', 'VIN'], 'w=64u l=2u ng=8', '8 units, 16 uA, sets the second-stage current with a 1:1 mirror'),
    ('nmos', 'MSECOND', ['PG', 'DRAIN_FB', 'VSS', 'VSS'], 'w=64u l=16u ng=8', 'common source, 1:1 with MDIODEFB, long for gain'),
    ('pmos', 'MSOURCE', ['PG', 'IB', 'VIN', 'VIN'], 'w=80u l=2u ng=10', '10 units, 20 uA, matches half the tail plus MSHIFT'),
    ('pmos', 'MCLAMP', ['PG', 'ENA', 'VIN', 'VIN'], 'w=2u l=0.45u ng=1', 'holds the pass device off while ENA is low'),
    ('cap', 'CMILLER', ['PG', 'VOUT'], 'w=70e-6 l=70e-6', '7.4 pF, crossover near 200 kHz at 0 mA'),
]
