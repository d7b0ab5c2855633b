"""Type out a leaf schematic in the project's lab_pin convention."""
import sys

PINS = {
    'nmos': [('d', 20, -30, '0 1'), ('g', -20, 0, '0 0'), ('s', 20, 30, '0 1'), ('b', 20, 0, '0 1')],
    'pmos': [('s', 20, -30, '0 1'), ('g', -20, 0, '0 0'), ('d', 20, 30, '0 1'), ('b', 20, 0, '0 1')],
    'rppd': [('p', 0, -30, '0 0'), ('m', 0, 30, '0 0')],
    'cmim': [('c0', 0, -30, '0 0'), ('c1', 0, 30, '0 0')],
}
SYM = {'nmos': 'sg13g2_pr/sg13_lv_nmos.sym', 'pmos': 'sg13g2_pr/sg13_lv_pmos.sym',
       'rppd': 'sg13g2_pr/rppd.sym', 'cmim': 'sg13g2_pr/cap_cmim.sym'}


def attributes(kind, name, size):
    if kind in ('nmos', 'pmos'):
        w, l, ng = size
        return (f'name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_{kind} spiceprefix=X')
    if kind == 'rppd':
        w, l = size
        return f'name={name} w={w} l={l} model=rppd body=vss spiceprefix=X b=0 m=1'
    w, l = size
    return f'name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X'


def schematic(ports, devices, columns=6):
    lines = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    label = 0
    for index, (kind, name, nets, size, note) in enumerate(devices):
        x = 100 + 420 * (index % columns)
        y = 200 * (index // columns)
        lines.append(f'T {{{note}}} {x + 40} {y - 60} 0 0 0.2 0.2 {{}}')
        lines.append(f'C {{{SYM[kind]}}} {x} {y} 0 0 {{{attributes(kind, name, size)}}}')
        for (pin, dx, dy, orient), net in zip(PINS[kind], nets):
            label += 1
            lines.append(f'C {{devices/lab_pin.sym}} {x + dx} {y + dy} {orient} {{name=p{label} lab={net}}}')
    for index, port in enumerate(ports):
        label += 1
        lines.append(f'C {{devices/iopin.sym}} -200 {-200 + 20 * index} 0 0 {{name=p{label} lab={port}}}')
    return '\n'.join(lines) + '\n'
