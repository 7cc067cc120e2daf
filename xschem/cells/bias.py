TITLE = 'bias, enable and restore delay'
PORTS = ['VIN', 'VSS', 'IBIAS', 'EN', 'ENA', 'ENA_N', 'RESTORE', 'IB_EA', 'IB_GS', 'IB_TC']

NOTES = [
]

# kind, name, nets in netlist order, sizes, reason
DEVICES = [
    ('nmos', 'MREFERENCE', ['IBIAS', 'IBIAS', 'VSS', 'VSS'], 'w=4u l=4u ng=1', '2 uA diode'),
    ('nmos', 'MPOWERDOWN', ['IBIAS', 'ENA_N', 'VSS', 'VSS'], 'w=1u l=0.45u ng=1', 'grounds the mirror gate line while EN is low'),
    ('nmos', 'MOUTEA', ['IB_EA', 'IBIAS', 'VSS', 'VSS'], 'w=4u l=4u ng=1', '1:1'),
    ('nmos', 'MOUTGS', ['IB_GS', 'IBIAS', 'VSS', 'VSS'], 'w=4u l=4u ng=1', '1:1'),
    ('nmos', 'MOUTTC', ['IB_TC', 'IBIAS', 'VSS', 'VSS'], 'w=4u l=4u ng=1', '1:1'),
    ('nmos', 'MENINVN', ['ENA_N', 'EN', 'VSS', 'VSS'], 'w=1u l=0.45u ng=1', ''),
    ('pmos', 'MENINVP', ['ENA_N', 'EN', 'VIN', 'VIN'], 'w=2u l=0.45u ng=1', ''),
    ('nmos', 'MENBUFN', ['ENA', 'ENA_N', 'VSS', 'VSS'], 'w=2u l=0.45u ng=1', ''),
    ('pmos', 'MENBUFP', ['ENA', 'ENA_N', 'VIN', 'VIN'], 'w=4u l=0.45u ng=1', ''),
    ('rhigh', 'RDELAY', ['ENA', 'DELAY'], 'w=0.5e-6 l=680e-6', 'about 2 Mohm'),
    ('cap', 'CDELAY', ['DELAY', 'VSS'], 'w=60e-6 l=60e-6', '5.4 pF, crosses mid-supply about 8 us after EN, once VOUT has settled'),
    ('nmos', 'MDELAYRESET', ['DELAY', 'ENA_N', 'VSS', 'VSS'], 'w=1u l=0.45u ng=1', 'empties CDELAY at once when EN falls'),
    ('nmos', 'MRESTOREN', ['RESTORE', 'DELAY', 'VSS', 'VSS'], 'w=1u l=4u ng=1', 'long to limit crowbar current on the slow edge'),
    ('pmos', 'MRESTOREP', ['RESTORE', 'DELAY', 'VIN', 'VIN'], 'w=2u l=4u ng=1', ''),
]
