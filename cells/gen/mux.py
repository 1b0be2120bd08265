# Thermometer multiplexer sheet: THERM register, select decode and eight tristate legs
from sheet import dev, pins, finish

pins([('ipin', f'PH{k}') for k in range(8)] + [('ipin', f'T{k}') for k in range(7)] +
     [('opin', 'OUT'), ('iopin', 'VDDA'), ('iopin', 'VSS')])

# THERM register: one true-single-phase-clock flip-flop a bit, clocked at the rising edge of
# ph4, with a weak keeper on its output, which floats while the clock is low. Without the
# keeper the output drifted to mid-supply over the slow rate's half period at ff, 100 C, and
# when THERM fell the second stage's charge sharing lifted it to 0.7 V, so seven inverters
# drew crossing current from VDDA while the edge ran through the line.
for k in range(7):
    y = 0
    o = 2400*k
    a = 'first stage, data' if k == 0 else 'as MLA0'
    dev('pfet', f'MLA{k}', o + 0, y, 0.84, 0.15, 1, 'VDDA', f'T{k}', f'ta{k}', 'VDDA', a)
    dev('pfet', f'MLB{k}', o + 300, y, 0.84, 0.15, 1, f'ta{k}', 'ck', f'tx{k}', 'VDDA',
        'first stage, clock' if k == 0 else 'as MLB0')
    dev('nfet', f'MLC{k}', o + 300, y+150, 0.42, 0.15, 1, f'tx{k}', f'T{k}', 'VSS', 'VSS',
        'minimum, THERM is static for most of a period' if k == 0 else 'as MLC0')
    dev('pfet', f'MLD{k}', o + 600, y, 0.84, 0.15, 1, 'VDDA', 'ck', f'ty{k}', 'VDDA',
        'precharge' if k == 0 else 'as MLD0')
    dev('nfet', f'MLE{k}', o + 600, y+150, 0.42, 0.15, 1, f'ty{k}', f'tx{k}', f'tn{k}', 'VSS',
        'second stage' if k == 0 else 'as MLE0')
    dev('nfet', f'MLF{k}', o + 600, y+300, 0.42, 0.15, 1, f'tn{k}', 'ck', 'VSS', 'VSS',
        'second stage, clock' if k == 0 else 'as MLF0')
    dev('pfet', f'MLG{k}', o + 900, y, 0.84, 0.15, 1, 'VDDA', f'ty{k}', f'qd{k}', 'VDDA',
        'output stage' if k == 0 else 'as MLG0')
    dev('nfet', f'MLH{k}', o + 900, y+150, 0.42, 0.15, 1, f'qd{k}', 'ck', f'tm{k}', 'VSS',
        'output stage, clock' if k == 0 else 'as MLH0')
    dev('nfet', f'MLI{k}', o + 900, y+300, 0.42, 0.15, 1, f'tm{k}', f'ty{k}', 'VSS', 'VSS',
        'output stage' if k == 0 else 'as MLI0')
    # keeper: an inverter from the restored bit back to the output, L 1 um so the output
    # stage overrides it about five times over
    dev('pfet', f'MKP{k}', o + 1200, y+450, 0.42, 1, 1, 'VDDA', f'tr{k}', f'qd{k}', 'VDDA',
        'weak keeper, L 1 um, overridden by MLH and MLI' if k == 0 else 'as MKP0')
    dev('nfet', f'MKN{k}', o + 1200, y+600, 0.42, 1, 1, f'qd{k}', f'tr{k}', 'VSS', 'VSS',
        'weak keeper, L 1 um, overridden by MLG' if k == 0 else 'as MKN0')
    # two drivers on VDDA: tr is the bit restored, tb its complement
    dev('pfet', f'MPTR{k}', o + 1500, y, 0.84, 0.15, 1, 'VDDA', f'qd{k}', f'tr{k}', 'VDDA',
        'twice the nfet' if k == 0 else 'as MPTR0')
    dev('nfet', f'MNTR{k}', o + 1500, y+150, 0.42, 0.15, 1, f'tr{k}', f'qd{k}', 'VSS', 'VSS',
        'second driver, restores the latched bit, minimum' if k == 0 else 'as MNTR0')
    dev('pfet', f'MPTB{k}', o + 1800, y, 0.84, 0.15, 1, 'VDDA', f'tr{k}', f'tb{k}', 'VDDA',
        'twice the nfet for equal edges' if k == 0 else 'as MPTB0')
    dev('nfet', f'MNTB{k}', o + 1800, y+150, 0.42, 0.15, 1, f'tb{k}', f'tr{k}', 'VSS', 'VSS',
        'driver on VDDA, minimum' if k == 0 else 'as MNTB0')

# the register's clock: ph4 through two inverters; ph4 carries one minimum gate, as every
# other phase carries its dummy
dev('pfet', 'MPCK1', 0, 1200, 0.84, 0.15, 1, 'VDDA', 'PH4', 'ckb', 'VDDA', 'twice the nfet')
dev('nfet', 'MNCK1', 0, 1350, 0.42, 0.15, 1, 'ckb', 'PH4', 'VSS', 'VSS', 'one minimum gate on ph4, as on every phase')
dev('pfet', 'MPCK2', 600, 1200, 2.0, 0.15, 1, 'VDDA', 'ckb', 'ck', 'VDDA', 'twice the nfet')
dev('nfet', 'MNCK2', 600, 1350, 1.0, 0.15, 1, 'ck', 'ckb', 'VSS', 'VSS', 'drives the 28 clock gates of the latch')
for i, k in enumerate([0, 1, 2, 3, 5, 6, 7]):
    dev('pfet', f'MPDM{k}', 1200 + 600*i, 1200, 0.84, 0.15, 1, 'VDDA', f'PH{k}', f'dm{k}', 'VDDA',
        'dummy' if k == 0 else 'as MPDM0')
    dev('nfet', f'MNDM{k}', 1200 + 600*i, 1350, 0.42, 0.15, 1, f'dm{k}', f'PH{k}', 'VSS', 'VSS',
        'dummy, equals the ph4 buffer load' if k == 0 else 'as MNDM0')

# select decode: leg j (1 to 6) is on where bit j-1 is set and bit j is not
for j in range(1, 7):
    x = 1200*(j-1)
    dev('pfet', f'MPDA{j}', x, 1800, 0.84, 0.15, 1, 'VDDA', f'tr{j-1}', f'selb{j}', 'VDDA',
        'static select, speed not needed' if j == 1 else 'as MPDA1')
    dev('pfet', f'MPDB{j}', x, 1950, 0.84, 0.15, 1, 'VDDA', f'tb{j}', f'selb{j}', 'VDDA',
        'as MPDA1')
    dev('nfet', f'MNDA{j}', x, 2100, 0.84, 0.15, 1, f'selb{j}', f'tr{j-1}', f'nd{j}', 'VSS',
        'series pair, twice the width' if j == 1 else 'as MNDA1')
    dev('nfet', f'MNDB{j}', x, 2250, 0.84, 0.15, 1, f'nd{j}', f'tb{j}', 'VSS', 'VSS', 'as MNDA1')
    dev('pfet', f'MPSEL{j}', x, 2400, 0.84, 0.15, 1, 'VDDA', f'selb{j}', f'sel{j}', 'VDDA',
        'twice the nfet' if j == 1 else 'as MPSEL1')
    dev('nfet', f'MNSEL{j}', x, 2550, 0.42, 0.15, 1, f'sel{j}', f'selb{j}', 'VSS', 'VSS',
        'select inverter, minimum, static between frames' if j == 1 else 'as MNSEL1')

# legs: a tristate inverter a phase onto the shared node x; leg 0 is on where bit 0 is clear,
# leg 7 where bit 6 is set
on = {0: ('tb0', 'tr0'), 7: ('tr6', 'tb6')}
on.update({j: (f'sel{j}', f'selb{j}') for j in range(1, 7)})
for k in range(8):
    x = 1200*k
    n, p = on[k]
    dev('pfet', f'MPS{k}', x, 3000, 2.0, 0.15, 1, 'VDDA', p, f'lp{k}', 'VDDA',
        'select, as MPL0' if k == 0 else 'as MPS0')
    dev('pfet', f'MPL{k}', x, 3150, 2.0, 0.15, 1, f'lp{k}', f'PH{k}', 'x', 'VDDA',
        'twice the nfet, equal rise and fall' if k == 0 else 'as MPL0')
    dev('nfet', f'MNL{k}', x, 3300, 1.0, 0.15, 1, 'x', f'PH{k}', f'ln{k}', 'VSS',
        'data device at the shared node; 1 um for a sharp edge into the flip-flop' if k == 0 else 'as MNL0')
    dev('nfet', f'MNS{k}', x, 3450, 1.0, 0.15, 1, f'ln{k}', n, 'VSS', 'VSS',
        'select, same width as data' if k == 0 else 'as MNS0')

# output inverter
dev('pfet', 'MPOUT', 9600, 3150, 2.0, 0.15, 1, 'VDDA', 'x', 'OUT', 'VDDA', 'twice the nfet')
dev('nfet', 'MNOUT', 9600, 3300, 1.0, 0.15, 1, 'OUT', 'x', 'VSS', 'VSS', 'drives one sense-amplifier clock')
finish('mux.py')
