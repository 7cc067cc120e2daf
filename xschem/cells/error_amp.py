TITLE = 'error amplifier, class AB, PMOS input'
PORTS = ['VIN', 'VSS', 'VREF', 'FB', 'PG', 'VOUT', 'IB', 'ENA']

NOTES = [
    'Both output gates float on rhigh and are driven across through cap_cmim.',
    'MJOINLOW ties both gates to the collapsed first-stage node on large overshoots.',
    'MJOINHIGH lifts both gates toward VIN on large undershoots, through 1 uA sources so that the',
    'current fed back into DRAIN_FB stays below the trip point of TRIGGER and cannot hold it.',
    'on large errors only, so one output device is off.',
]

# kind, name, nets in netlist order, sizes, reason
DEVICES = [
    ('pmos', 'MBIAS', ['IB', 'IB', 'VIN', 'VIN'], 'w=8u l=2u ng=1', '2 uA reference diode'),
    ('pmos', 'MTAIL', ['TAIL', 'IB', 'VIN', 'VIN'], 'w=40u l=2u ng=5', '10 uA, wide to keep 0.25 V of headroom at slow_cold'),
    ('pmos', 'MINFB', ['DRAIN_FB', 'FB', 'TAIL', 'TAIL'], 'w=40u l=1u ng=4', 'weak inversion, source-gate under 0.85 V at slow_cold'),
    ('pmos', 'MINREF', ['DRAIN_REF', 'VREF', 'TAIL', 'TAIL'], 'w=40u l=1u ng=4', 'matches MINFB'),
    ('nmos', 'MDIODEFB', ['DRAIN_FB', 'DRAIN_FB', 'VSS', 'VSS'], 'w=32u l=4u ng=4', 'four units of 8u/4u'),
    ('nmos', 'MDIODEREF', ['DRAIN_REF', 'DRAIN_REF', 'VSS', 'VSS'], 'w=32u l=4u ng=4', 'four units of 8u/4u'),
    ('nmos', 'MCROSSFB', ['DRAIN_FB', 'DRAIN_REF', 'VSS', 'VSS'], 'w=24u l=4u ng=3', 'three units, ratio 0.75 against the diode, never 1'),
    ('nmos', 'MCROSSREF', ['DRAIN_REF', 'DRAIN_FB', 'VSS', 'VSS'], 'w=24u l=4u ng=3', 'three units, ratio 0.75'),
    ('nmos', 'MMIRROR', ['PULLUP_BIAS', 'DRAIN_REF', 'VSS', 'VSS'], 'w=8u l=4u ng=1', 'one unit, 0.7 uA at rest'),
    ('pmos', 'MPULLUPDIODE', ['PULLUP_BIAS', 'PULLUP_BIAS', 'VIN', 'VIN'], 'w=10u l=2u ng=1', 'same size as MPULLUP'),
    ('nmos', 'MTRIGGER', ['TRIGGER', 'DRAIN_FB', 'VSS', 'VSS'], 'w=8u l=4u ng=1', 'one unit of the FB side'),
    ('pmos', 'MTRIGGERLOAD', ['TRIGGER', 'IB', 'VIN', 'VIN'], 'w=6u l=2u ng=1', '1.5 uA, trips at about twice the rest current'),
    ('nmos', 'MPULLDOWN', ['PG', 'PULLDOWN_GATE', 'VSS', 'VSS'], 'w=32u l=16u ng=4', 'long for output resistance with PG at 0.22 V, slow_hot'),
    ('pmos', 'MPULLUP', ['PG', 'PULLUP_GATE', 'VIN', 'VIN'], 'w=10u l=2u ng=1', 'saturated up to VIN - 0.25 V at 0.7 uA'),
    ('rhigh', 'RPULLUP', ['PULLUP_BIAS', 'PULLUP_GATE'], 'w=0.5e-6 l=100e-6', 'about 300 kohm, gate follows its mirror below 0.5 MHz'),
    ('rhigh', 'RPULLDOWN', ['DRAIN_FB', 'PULLDOWN_GATE'], 'w=0.5e-6 l=68e-6', 'about 200 kohm, releases the gate within 1 us'),
    ('cap', 'CPULLUP', ['DRAIN_FB', 'PULLUP_GATE'], 'w=26e-6 l=26e-6', '1 pF, large against the pull-up gate'),
    ('cap', 'CPULLDOWN', ['PULLUP_BIAS', 'PULLDOWN_GATE'], 'w=42e-6 l=42e-6', '2.6 pF against 1.4 pF of gate'),
    ('nmos', 'MJOINLOW1', ['PULLUP_GATE', 'DRAIN_REF', 'DRAIN_FB', 'VSS'], 'w=2u l=0.45u ng=1', 'on once DRAIN_FB falls a threshold below DRAIN_REF'),
    ('nmos', 'MJOINLOW2', ['PULLDOWN_GATE', 'DRAIN_REF', 'DRAIN_FB', 'VSS'], 'w=2u l=0.45u ng=1', ''),
    ('pmos', 'MJOINHIGH1', ['PULLDOWN_GATE', 'TRIGGER', 'JOIN_DOWN', 'VIN'], 'w=2u l=0.45u ng=1', 'on once TRIGGER trips'),
    ('pmos', 'MJOINHIGH2', ['PULLUP_GATE', 'TRIGGER', 'JOIN_UP', 'VIN'], 'w=2u l=0.45u ng=1', ''),
    ('pmos', 'MJOINSOURCEDOWN', ['JOIN_DOWN', 'IB', 'VIN', 'VIN'], 'w=4u l=2u ng=1', '1 uA toward VIN, lifts the pull-down gate 0.2 V over RPULLDOWN'),
    ('pmos', 'MJOINSOURCEUP', ['JOIN_UP', 'IB', 'VIN', 'VIN'], 'w=4u l=2u ng=1', '1 uA, turns the pull-up off'),
    ('pmos', 'MCLAMP', ['PG', 'ENA', 'VIN', 'VIN'], 'w=2u l=0.45u ng=1', 'holds the pass device off while ENA is low'),
    ('cap', 'CMILLER1', ['PG', 'VOUT'], 'w=70e-6 l=70e-6', 'two of 7.4 pF, PG dominant'),
    ('cap', 'CMILLER2', ['PG', 'VOUT'], 'w=70e-6 l=70e-6', ''),
]
