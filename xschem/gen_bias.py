#!/usr/bin/env python3
"""Write xschem/buglif_bias.sch and .sym from one device table."""
import sys

LV_N, LV_P = 'sg13g2_pr/sg13_lv_nmos.sym', 'sg13g2_pr/sg13_lv_pmos.sym'
HV_N, HV_P = 'sg13g2_pr/sg13_hv_nmos.sym', 'sg13g2_pr/sg13_hv_pmos.sym'
MODEL = {LV_N: 'sg13_lv_nmos', LV_P: 'sg13_lv_pmos', HV_N: 'sg13_hv_nmos', HV_P: 'sg13_hv_pmos'}
RSEG = '23.77u'

# group title, then rows: (symbol, name, w, l, D, G, S, B, reason)
MOS = [
    ('Beta multiplier', [
        (LV_P, 'MP1', '2u', '4u', 'vbc', 'vbp', 'head1', 'VDD', 'PMOS unit, long for low gds'),
        (LV_P, 'MP2A', '2u', '4u', 'vbp', 'vbp', 'head2', 'VDD', 'unit, branch 2 carries two units'),
        (LV_P, 'MP2B', '2u', '4u', 'vbp', 'vbp', 'head2', 'VDD', 'unit, branch 2 carries two units'),
        (LV_N, 'MNC', '4u', '4u', 'vbc', 'vbc', 'vbn', 'VSS', 'unit, sets VBC one VGS above VBN'),
        (LV_N, 'MNC2A', '4u', '4u', 'vbp', 'vbc', 'drain2', 'VSS', 'unit of 4, half the density of MNC lifts MN2 drain'),
        (LV_N, 'MNC2B', '4u', '4u', 'vbp', 'vbc', 'drain2', 'VSS', 'unit of 4, half the density of MNC lifts MN2 drain'),
        (LV_N, 'MNC2C', '4u', '4u', 'vbp', 'vbc', 'drain2', 'VSS', 'unit of 4, half the density of MNC lifts MN2 drain'),
        (LV_N, 'MNC2D', '4u', '4u', 'vbp', 'vbc', 'drain2', 'VSS', 'unit of 4, half the density of MNC lifts MN2 drain'),
        (LV_N, 'MN1', '4u', '4u', 'vbn', 'vbn', 'foot1', 'VSS', 'unit, long for matching, weak inversion'),
    ] + [
        (LV_N, f'MN2{c}', '4u', '4u', 'drain2', 'vbn', 'rtop', 'VSS', 'unit of 8, K = 8 x I1/I2 = 4')
        for c in 'ABCDEFGH'
    ]),
    ('Output', [
        (LV_N, 'MNCO', '4u', '4u', 'IREF', 'vbc', 'out_drain', 'VSS', 'unit, holds MOUT drain at VBN like MN1'),
        (LV_N, 'MOUT', '4u', '4u', 'out_drain', 'vbn', 'foot_out', 'VSS', 'unit, mirrors MN1 1:1'),
    ]),
    ('Power-down cuts', [
        (HV_P, 'MSWP1', '2u', '0.4u', 'head1', 'PD', 'VDD', 'VDD', 'hv cut, wide for a small triode drop'),
        (HV_P, 'MSWP2A', '2u', '0.4u', 'head2', 'PD', 'VDD', 'VDD', 'hv cut, density of MSWP1'),
        (HV_P, 'MSWP2B', '2u', '0.4u', 'head2', 'PD', 'VDD', 'VDD', 'hv cut, density of MSWP1'),
        (HV_N, 'MSW1', '2u', '0.45u', 'foot1', 'PDB', 'VSS', 'VSS', 'hv footer, matches MSWO drop'),
        (HV_N, 'MSW2A', '2u', '0.45u', 'foot2', 'PDB', 'VSS', 'VSS', 'hv footer, density of MSW1'),
        (HV_N, 'MSW2B', '2u', '0.45u', 'foot2', 'PDB', 'VSS', 'VSS', 'hv footer, density of MSW1'),
        (HV_N, 'MSWO', '2u', '0.45u', 'foot_out', 'PDB', 'VSS', 'VSS', 'hv output cut, low off-current at ff 85 C'),
        (HV_P, 'MCLP', '0.3u', '0.4u', 'vbp', 'PDB', 'VDD', 'VDD', 'minimum hv, VBP to VDD in PD'),
        (HV_N, 'MCLN', '0.3u', '0.45u', 'vbn', 'PD', 'VSS', 'VSS', 'minimum hv, VBN to VSS in PD'),
    ]),
    ('Start-up', [
        (HV_N, 'MSTART', '0.3u', '2u', 'vbp', 'kick', 'foot_start', 'VSS', 'start-up device, long so the kick does not overshoot'),
        (HV_N, 'MHOLD', '0.3u', '10u', 'vbn', 'kick', 'VSS', 'VSS', 'weak hv, holds VBN against leakage, loses to the kick'),
        (LV_P, 'MXUP2', '0.15u', '10u', 'kick_up', 'VSS', 'VDD', 'VDD', 'weakest lv, always on, in series with MXUP'),
        (LV_P, 'MXUP', '0.15u', '10u', 'kick', 'VSS', 'kick_up', 'VDD', 'always on, so a stopped bias is no DC solution; the pair is far weaker than MXDN'),
        (LV_N, 'MXDN', '8u', '4u', 'kick', 'vbn', 'foot_start', 'VSS', 'two MN1 units, pulls KICK low once the bias runs'),
        (HV_P, 'MXSET', '0.3u', '0.4u', 'kick', 'PDB', 'VDD', 'VDD', 'minimum hv, presets KICK high in PD'),
        (HV_N, 'MFOOT', '1u', '0.45u', 'foot_start', 'PDB', 'VSS', 'VSS', 'hv footer, opens the start-up in PD'),
    ]),
]
# two-pin parts: (symbol, name, plus, minus, attributes, reason)
PASSIVE = [
    ('sg13g2_pr/rppd.sym', 'R1', 'rtop', 'rtap1', f'w=0.5u l={RSEG} m=1 b=0 body=VSS model=rppd', 'rppd, four equal segments set 1/gm'),
    ('sg13g2_pr/rppd.sym', 'R2', 'rtap1', 'rtap2', f'w=0.5u l={RSEG} m=1 b=0 body=VSS model=rppd', 'equal to R1'),
    ('sg13g2_pr/rppd.sym', 'R3', 'rtap2', 'rtap3', f'w=0.5u l={RSEG} m=1 b=0 body=VSS model=rppd', 'equal to R1'),
    ('sg13g2_pr/rppd.sym', 'R4', 'rtap3', 'foot2', f'w=0.5u l={RSEG} m=1 b=0 body=VSS model=rppd', 'equal to R1'),
    ('sg13g2_pr/cap_cmim.sym', 'CP', 'vbp', 'VDD', 'model=cap_cmim w=10u l=10u m=1', 'VBP follows VDD on the ramp'),
    ('sg13g2_pr/cap_cmim.sym', 'CX', 'kick', 'VDD', 'model=cap_cmim w=5u l=5u m=1', 'KICK follows VDD at power-up'),
    ('sg13g2_pr/cap_cpara.sym', 'CW1', 'vbn', 'VSS', 'model=cparasitic C=5f', 'wire load, VBN runs to MN2 and MOUT'),
    ('sg13g2_pr/cap_cpara.sym', 'CW2', 'vbp', 'VSS', 'model=cparasitic C=5f', 'wire load, VBP spans the mirror'),
    ('sg13g2_pr/cap_cpara.sym', 'CW3', 'vbc', 'VSS', 'model=cparasitic C=3f', 'wire load, VBC to the cascodes'),
    ('sg13g2_pr/cap_cpara.sym', 'CW4', 'rtop', 'VSS', 'model=cparasitic C=3f', 'wire load, MN2 sources to the rppd'),
]
PINS = [('devices/iopin.sym', 'VDD'), ('devices/iopin.sym', 'VSS'), ('devices/ipin.sym', 'PD'),
        ('devices/ipin.sym', 'PDB'), ('devices/opin.sym', 'IREF')]

lines = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
         'T {Generated by xschem/gen_bias.py from its device table; edit the script, not this file} -400 -300 0 0 0.3 0.3 {}']
label_count = 0


def label(x, y, net, flip=False, name=None):
    global label_count
    label_count += 1
    name = name or f'l{label_count}'
    lines.append(f'C {{devices/lab_pin.sym}} {x} {y} 0 {1 if flip else 0} {{name={name} sig_type=std_logic lab={net}}}')


def text(x, y, body, size=0.25, layer=None):
    attr = f'layer={layer}' if layer is not None else ''
    lines.append(f'T {{{body}}} {x} {y} 0 0 {size} {size} {{{attr}}}')


# pins
for k, (sym, net) in enumerate(PINS):
    lines.append(f'C {{{sym}}} -400 {k * 40} 0 0 {{name=p{k + 1} lab={net}}}')

column_width, row_height = 420, 170
x0 = 0
for title, rows in MOS:
    text(x0 - 40, -120, title, 0.5, 4)
    for k, (sym, name, w, l, d, g, s, b, reason) in enumerate(rows):
        per_column = 8
        x = x0 + (k // per_column) * column_width
        y = (k % per_column) * row_height
        lines.append(f'C {{{sym}}} {x} {y} 0 0 {{name={name} w={w} l={l} ng=1 m=1 model={MODEL[sym]} spiceprefix=X}}')
        pmos = sym in (LV_P, HV_P)
        top, bottom = (s, d) if pmos else (d, s)
        pin_name = f'l_{name.lower()}_d' if name == 'MSTART' else None
        label(x + 20, y - 30, top, flip=True, name=pin_name if not pmos else None)
        label(x - 20, y, g)
        label(x + 20, y + 30, bottom, flip=True, name=pin_name if pmos else None)
        label(x + 20, y, b, flip=True)
        text(x - 60, y + 40, reason, 0.2)
    x0 += (1 + (len(rows) - 1) // 8) * column_width + 80

text(x0 - 40, -120, 'Resistor and capacitors', 0.5, 4)
for k, (sym, name, plus, minus, attrs, reason) in enumerate(PASSIVE):
    x = x0 + (k // 6) * column_width
    y = (k % 6) * row_height
    lines.append(f'C {{{sym}}} {x} {y} 0 0 {{name={name} {attrs} spiceprefix=X}}')
    label(x, y - 30, plus, flip=True)
    label(x, y + 30, minus, flip=True)
    text(x - 60, y + 40, reason, 0.2)

open(sys.argv[1], 'w').write('\n'.join(lines) + '\n')

sym = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}',
       'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', 'V {}', 'S {}', 'E {}',
       'L 4 -100 -70 100 -70 {}', 'L 4 -100 70 100 70 {}', 'L 4 -100 -70 -100 70 {}', 'L 4 100 -70 100 70 {}',
       'T {@symname} -60 -100 0 0 0.3 0.3 {}', 'T {@name} -60 80 0 0 0.2 0.2 {}']
left = [('VDD', 'inout'), ('VSS', 'inout'), ('PD', 'in'), ('PDB', 'in')]
for k, (net, direction) in enumerate(left):
    y = -60 + k * 40
    sym.append(f'B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={net} dir={direction} sim_pinnumber={k + 1}}}')
    sym.append(f'L 4 -120 {y} -100 {y} {{}}')
    sym.append(f'T {{{net}}} -95 {y - 6} 0 0 0.2 0.2 {{}}')
sym.append('B 5 117.5 -2.5 122.5 2.5 {name=IREF dir=out sim_pinnumber=5}')
sym.append('L 4 100 0 120 0 {}')
sym.append('T {IREF} 55 -6 0 0 0.2 0.2 {}')
open(sys.argv[2], 'w').write('\n'.join(sym) + '\n')
print('wrote', sys.argv[1], sys.argv[2])
