# Typed xschem/clkgen.sch as a grid of devices joined by net labels: the divider devices listed
# below, then the phase buffer, delay cell and output drivers copied from the previous clkgen.sch
# (git show 7c5495b:xschem/clkgen.sch), renumbered and moved down.
# usage: python3 xschem/clkgen_sch.py PREVIOUS.sch xschem/clkgen.sch
# The divider's devices and the P1 and P2 gates are drawn at ten times the channel length of the
# previous cell, same widths, and the delay resistors at 60 um in place of 115 um (design note
# "Clocked transients stopping in the simulator", section "A divider that takes plain clock edges").
import re, sys
old = open(sys.argv[1]).read().split('\n')
# devices of the new flip-flop: (kind, name, d, g, s, w, l, comment)
P, N = 'pmos', 'nmos'
new = []
LONG = 10
def m(kind, d, g, s, w, l, note):
    l = f'{float(l[:-1]) * LONG:g}u'
    new.append((kind, d, g, s, w, l, note))
def inv(o, i, wp, wn, note, lp='0.4u', ln='0.45u'):
    m(P, o, i, 'VDD', wp, lp, note); m(N, o, i, 'VSS', wn, ln, note)

m(P, 'clock_gated_bar', 'CLKH', 'VDD', '1.5u', '0.4u', 'clock held low while enh is low')
m(P, 'clock_gated_bar', 'ENH', 'VDD', '1.5u', '0.4u', 'clock held low while enh is low')
m(N, 'clock_gated_bar', 'CLKH', 'clock_stack', '1u', '0.45u', 'clock held low while enh is low')
m(N, 'clock_stack', 'ENH', 'VSS', '1u', '0.45u', 'clock held low while enh is low')
inv('clock', 'clock_gated_bar', '1.5u', '1u', 'clock buffer, sharpens slow edges')
inv('clock_bar', 'clock', '1.5u', '1u', 'clock buffer, sharpens slow edges')
m(P, 'master_nor_stack', 'clock', 'VDD', '3u', '0.4u', 'non-overlap nor, stacked pull-up twice as wide')
m(P, 'master_phase', 'slave_late', 'master_nor_stack', '3u', '0.4u', 'non-overlap nor, stacked pull-up twice as wide')
m(N, 'master_phase', 'clock', 'VSS', '1u', '0.45u', 'non-overlap nor')
m(N, 'master_phase', 'slave_late', 'VSS', '1u', '0.45u', 'non-overlap nor')
inv('master_phase_bar', 'master_phase', '1.5u', '1u', 'gap of two inverter delays')
inv('master_late', 'master_phase_bar', '1.5u', '1u', 'gap of two inverter delays')
m(P, 'slave_nor_stack', 'clock_bar', 'VDD', '3u', '0.4u', 'same as the master nor')
m(P, 'slave_phase', 'master_late', 'slave_nor_stack', '3u', '0.4u', 'same as the master nor')
m(N, 'slave_phase', 'clock_bar', 'VSS', '1u', '0.45u', 'same as the master nor')
m(N, 'slave_phase', 'master_late', 'VSS', '1u', '0.45u', 'same as the master nor')
inv('slave_phase_bar', 'slave_phase', '1.5u', '1u', 'gap of two inverter delays')
inv('slave_late', 'slave_phase_bar', '1.5u', '1u', 'gap of two inverter delays')
m(N, 'master_in', 'master_phase', 'data', '1u', '0.45u', 'master input gate, outdrives the keeper')
m(P, 'master_in', 'master_phase_bar', 'data', '1.5u', '0.4u', 'master input gate, outdrives the keeper')
m(P, 'master_out', 'master_in', 'VDD', '1.5u', '0.4u', 'master sets while enh is low')
m(P, 'master_out', 'ENH', 'VDD', '1.5u', '0.4u', 'master sets while enh is low')
m(N, 'master_out', 'master_in', 'master_nand_stack', '1u', '0.45u', 'master sets while enh is low')
m(N, 'master_nand_stack', 'ENH', 'VSS', '1u', '0.45u', 'master sets while enh is low')
m(P, 'master_keep_high', 'master_out', 'VDD', '0.5u', '1u', 'weak keeper, yields to the input gate')
m(P, 'master_in', 'master_phase', 'master_keep_high', '0.5u', '1u', 'weak keeper, yields to the input gate')
m(N, 'master_in', 'master_phase_bar', 'master_keep_low', '0.5u', '1u', 'weak keeper, yields to the input gate')
m(N, 'master_keep_low', 'master_out', 'VSS', '0.5u', '1u', 'weak keeper, yields to the input gate')
m(N, 'slave_in', 'slave_phase', 'master_out', '1u', '0.45u', 'slave input gate, outdrives the keeper')
m(P, 'slave_in', 'slave_phase_bar', 'master_out', '1.5u', '0.4u', 'slave input gate, outdrives the keeper')
m(P, 'slave_out', 'slave_in', 'VDD', '1.5u', '0.4u', 'slave sets while enh is low')
m(P, 'slave_out', 'ENH', 'VDD', '1.5u', '0.4u', 'slave sets while enh is low')
m(N, 'slave_out', 'slave_in', 'slave_nand_stack', '1u', '0.45u', 'slave sets while enh is low')
m(N, 'slave_nand_stack', 'ENH', 'VSS', '1u', '0.45u', 'slave sets while enh is low')
m(P, 'slave_keep_high', 'slave_out', 'VDD', '0.5u', '1u', 'weak keeper, yields to the input gate')
m(P, 'slave_in', 'slave_phase', 'slave_keep_high', '0.5u', '1u', 'weak keeper, yields to the input gate')
m(N, 'slave_in', 'slave_phase_bar', 'slave_keep_low', '0.5u', '1u', 'weak keeper, yields to the input gate')
m(N, 'slave_keep_low', 'slave_out', 'VSS', '0.5u', '1u', 'weak keeper, yields to the input gate')
inv('data', 'slave_out', '3u', '1u', 'toggle output, drives the master and the phase buffer')

out = old[:6]
# pins
out += [l for l in old if re.match(r'C \{[io]+pin\.sym\}', l)]
lab = [0]
def pin(x, y, flip, net):
    lab[0] += 1
    return f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{lab[0]} lab={net}}}'
xs = [100, 440, 780, 1120, 1460, 1800]
row = 0
for k, (kind, d, g, s, w, l, note) in enumerate(new, 1):
    x, y = xs[(k - 1) % 6], 100 + 220 * ((k - 1) // 6)
    b = 'VDD' if kind == P else 'VSS'
    out.append(f'C {{sg13g2_pr/sg13_hv_{kind}.sym}} {x} {y} 0 0 {{name=M{k} l={l} w={w} ng=1 m=1 model=sg13_hv_{kind} spiceprefix=X}}')
    top, bottom = (s, d) if kind == P else (d, s)
    out += [pin(x + 20, y - 30, 1, top), pin(x - 20, y, 0, g), pin(x + 20, y + 30, 1, bottom), pin(x + 20, y, 1, b)]
    out.append(f'T {{{note}; {LONG}x L}} {x - 40} {y + 55} 0 0 0.2 0.2 {{}}')
    row = (k - 1) // 6
# the phase buffer, delay cell and output drivers are kept from the old cell, renumbered and moved down
start = next(i for i, l in enumerate(old) if 'name=M27 ' in l)
shift = 220 * (row + 1) + 100 - 980
count = len(new)
for l in old[start:]:
    if not l.strip():
        continue
    mm = re.match(r'(C \{[^}]*\}|T \{[^}]*\}) (-?\d+) (-?\d+) (.*)$', l)
    if not mm:
        out.append(l); continue
    head, x, y, rest = mm.groups()
    y = int(y) + shift
    if 'lab_pin.sym' in head:
        net = re.search(r'lab=(\S+)\}', rest).group(1)
        lab[0] += 1
        rest = re.sub(r'\{name=\S+ lab=', f'{{name=l{lab[0]} lab=', rest)
    dev = re.search(r'name=M(\d+) ', rest)
    if dev:
        count += 1
        rest = rest.replace(f'name=M{dev.group(1)} ', f'name=M{count} ')
    if dev and 61 <= count <= 68:
        rest = re.sub(r' l=(\S+)u ', lambda g: f' l={float(g.group(1)) * LONG:g}u ', rest)
    if re.search(r'name=R[12] ', rest):
        rest = rest.replace(' l=115u ', ' l=60u ')
    if head.startswith('T {p1 gate') or head.startswith('T {p2 gate'):
        head = head[:-1] + f'; {LONG}x L}}'
    if head.startswith('T {rppd for its small spread'):
        head = 'T {rppd for its small spread and tc; 60 um sets the dead time with the long gates}'
    out.append(f'{head} {x} {y} {rest}')
open(sys.argv[2], 'w').write('\n'.join(out) + '\n')
