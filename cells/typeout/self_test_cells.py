from pathlib import Path

from schematic import schematic

SOURCE = 'cells/typeout/self_test_cells.py'

DETECTOR_PORTS = 'gd_p gd_n en enb ib_det ib_off det rep vdd vss'.split()
PAIR = ('18u', '0.25u', 2)
REPLICA = ('288u', '0.25u', 32)
detector = [
    ('pmos', 'MB', ['vdd', 'ib_det', 'ib_det', 'vdd'], ('576u', '0.25u', 64), 'bias diode, 32 pair units'),
    ('pmos', 'MS', ['vdd', 'en', 'ib_det', 'vdd'], ('2u', '0.13u', 1), 'bias off with en low'),
    ('rppd', 'ROFF', ['ib_det', 'ib_off'], ('2e-6', '1e-6'), 'returns ib_off with 1 mV of drop, so T does not move with ibias'),
    ('cmim', 'C1P', ['gd_p', 'gp'], ('14e-6', '24e-6'), 'divider top, gp sees 0.9 of the drain swing with its 17 fF of drawn wiring'),
    ('cmim', 'C2P', ['gp', 'vdd'], ('1.2e-6', '1.2e-6'), 'divider bottom, least size, the gate of M1 sets the ratio'),
    ('rppd', 'RGP', ['ib_det', 'gp'], ('0.5e-6', '100e-6'), 'gate bias, 52k'),
    ('pmos', 'M1', ['vdd', 'gp', 'dsum', 'vdd'], PAIR, 'weak inversion near 1 uA'),
    ('cmim', 'C1N', ['gd_n', 'gn'], ('14e-6', '24e-6'), 'as C1P'),
    ('cmim', 'C2N', ['gn', 'vdd'], ('1.2e-6', '1.2e-6'), 'as C2P'),
    ('rppd', 'RGN', ['ib_det', 'gn'], ('0.5e-6', '100e-6'), 'gate bias, 52k'),
    ('pmos', 'M2', ['vdd', 'gn', 'dsum', 'vdd'], PAIR, 'weak inversion near 1 uA'),
    ('rppd', 'RL', ['dsum', 'vss'], ('0.5e-6', '150e-6'), 'load, 80k'),
    ('rppd', 'RF', ['dsum', 'det'], ('0.5e-6', '75e-6'), 'filter, 10 ns with CF'),
    ('cmim', 'CF', ['det', 'vss'], ('7.5e-6', '7.5e-6'), 'filter, 84 fF'),
    ('nmos', 'MD', ['det', 'enb', 'vss', 'vss'], ('0.5u', '0.13u', 1), 'det low with en low'),
    ('cmim', 'C1RP', ['vdd', 'grp'], ('1.2e-6', '1.2e-6'), 'least size, so that grp settles with 16 units on it'),
    ('cmim', 'C2RP', ['grp', 'vdd'], ('1.2e-6', '1.2e-6'), 'matches C2P'),
    ('rppd', 'RGRP', ['ib_off', 'grp'], ('0.5e-6', '12.5e-6'), '6.5k, 3 ns with the gates of M3'),
    ('pmos', 'M3', ['vdd', 'grp', 'rsum', 'vdd'], REPLICA, '16 units of M1, Vth sigma of the mean 0.18 mV against 0.73 mV for M1 and M2'),
    ('cmim', 'C1RN', ['vdd', 'grn'], ('1.2e-6', '1.2e-6'), 'as C1RP'),
    ('cmim', 'C2RN', ['grn', 'vdd'], ('1.2e-6', '1.2e-6'), 'matches C2N'),
    ('rppd', 'RGRN', ['ib_off', 'grn'], ('0.5e-6', '12.5e-6'), 'as RGRP'),
    ('pmos', 'M4', ['vdd', 'grn', 'rsum', 'vdd'], REPLICA, 'as M3'),
    ('rppd', 'RLR', ['rsum', 'vss'], ('0.5e-6', '20e-6'), 'RL/7.5 against 16 units puts rep at 2.18 det, T at 1.18 det'),
    ('rppd', 'RFR', ['rsum', 'rep'], ('0.5e-6', '75e-6'), 'matches RF'),
    ('cmim', 'CFR', ['rep', 'vss'], ('7.5e-6', '7.5e-6'), 'matches CF'),
    ('nmos', 'MDR', ['rep', 'enb', 'vss', 'vss'], ('0.5u', '0.13u', 1), 'matches MD'),
]

COMPARATOR_PORTS = 'det rep en enb ib_cmp cmp vdd vss'.split()
comparator = [
    ('pmos', 'MP0', ['vdd', 'ib_cmp', 'ib_cmp', 'vdd'], ('4u', '1u', 1), 'mirror diode, 10 uA'),
    ('pmos', 'MPS0', ['vdd', 'en', 'ib_cmp', 'vdd'], ('1u', '0.13u', 1), 'mirror off with en low'),
    ('pmos', 'MP1', ['vdd', 'ib_cmp', 'tail', 'vdd'], ('8u', '1u', 2), 'tail, 20 uA'),
    ('pmos', 'MP2', ['tail', 'det', 'na', 'tail'], ('4u', '1.5u', 2), 'input pair, low common mode, 1.6 mV offset sigma, small so its gates load det and kick rep little'),
    ('pmos', 'MP3', ['tail', 'rep', 'nb', 'tail'], ('4u', '1.5u', 2), 'matches MP2'),
    ('nmos', 'MN1', ['na', 'na', 'vss', 'vss'], ('5.6u', '5.6u', 1), 'long load, low gm, twice the area'),
    ('nmos', 'MN2', ['nb', 'na', 'vss', 'vss'], ('5.6u', '5.6u', 1), 'matches MN1'),
    ('nmos', 'MNS1', ['nb', 'enb', 'vss', 'vss'], ('1u', '0.13u', 1), 'second stage off with en low'),
    ('nmos', 'MN3', ['o1', 'nb', 'vss', 'vss'], ('2u', '0.5u', 2), 'short, so nb swings a gate of 1 um2 only beside its 7.5 fF of drawn wiring, W/L 4 because the short device has a higher threshold than MN1'),
    ('pmos', 'MP4', ['vdd', 'ib_cmp', 'o1', 'vdd'], ('8u', '1u', 2), 'second stage load, 20 uA'),
    ('pmos', 'MPS1', ['vdd', 'en', 'o1', 'vdd'], ('1u', '0.13u', 1), 'holds cmp low with en low'),
    ('pmos', 'MP5', ['vdd', 'o1', 'cmp', 'vdd'], ('2u', '0.13u', 1), 'output inverter'),
    ('nmos', 'MN5', ['cmp', 'o1', 'vss', 'vss'], ('1u', '0.13u', 1), 'output inverter'),
]

if __name__ == '__main__':
    import sys
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent
    (out / 'lna_detector.sch').write_text(schematic(DETECTOR_PORTS, detector, SOURCE))
    (out / 'lna_comparator.sch').write_text(schematic(COMPARATOR_PORTS, comparator, SOURCE))
