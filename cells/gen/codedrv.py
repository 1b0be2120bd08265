# Code driver sheet
from sheet import dev, pins, finish

ins = [f'C{k}' for k in range(7)] + [f'F{k}' for k in range(6)] + ['SLOW'] + [f'V{k}' for k in range(1,9)] + ['CLR', 'ENABLE4']
outs = [f'LC{k}' for k in range(7)] + [f'LCB{k}' for k in range(7)] + [f'LF{k}' for k in range(6)] + ['LR','LRB'] + [f'LV{k}' for k in range(1,9)] + ['LCLR', 'LENABLE4']
ports = [('ipin',n) for n in ins] + [('opin',n) for n in outs] + [('iopin','VDDA'),('iopin','VSS')]
pins(ports)
col = [0]
def inv(name, a, y, wp, wn, note_p, note_n):
    x = 700*col[0]; col[0] += 1
    dev('pfet', f'MP{name}', x, 0, wp, 0.15, 1, y, a, 'VDDA', 'VDDA', note_p)
    dev('nfet', f'MN{name}', x, 100, wn, 0.15, 1, y, a, 'VSS', 'VSS', note_n)
# coarse bits: LCB first, LC from it
for k in range(7):
    inv(f'CB{k}', f'C{k}', f'LCB{k}', 0.84, 0.42,
        'coarse bit, pfet gates of 20 switches, static between code changes' if k == 0 else 'as MPCB0',
        'nfet half the pfet width' if k == 0 else 'as MNCB0')
    inv(f'C{k}', f'LCB{k}', f'LC{k}', 0.84, 0.42,
        'coarse bit, nfet gates of 20 switches, from LCB so both lines settle together' if k == 0 else 'as MPC0',
        'nfet half the pfet width' if k == 0 else 'as MNC0')
inv('RB', 'SLOW', 'LRB', 0.84, 0.42, 'range bank, pfet gates of 20 switches', 'as MNCB0')
inv('R', 'LRB', 'LR', 0.84, 0.42, 'range bank, nfet gates of 20 switches', 'as MNCB0')
for k in range(6):
    inv(f'F{k}', f'F{k}', f'LF{k}', 1.0 if k < 3 else 2.0, 0.5 if k < 3 else 1.0,
        'fine bit, line low adds the unit, holds the line against the node swing coupled through the units' if k == 0 else
        ('fine bits 3 to 5 carry 8 to 32 units a node, twice the width' if k == 3 else
         ('as MPF0' if k < 3 else 'as MPF3')),
        'nfet half the pfet width' if k in (0, 3) else ('as MNF0' if k < 3 else 'as MNF3'))
for k in range(1, 9):
    inv(f'V{k}', f'V{k}', f'LV{k}', 0.84, 0.42, 'vernier, one unit on each node of one cell' if k == 1 else 'as MPV1',
        'nfet half the pfet width' if k == 1 else 'as MNV1')
inv('CLRB', 'CLR', 'CLRB', 0.84, 0.42, 'clear, same polarity through two stages', 'as MNCB0')
inv('CLR', 'CLRB', 'LCLR', 0.84, 0.42, 'drives the latch clear of the flip-flop', 'as MNCB0')
inv('ENABLE4B', 'ENABLE4', 'ENABLE4B', 0.42, 0.42, 'U4 sampler enable, same polarity through two stages, minimum as it switches once a wake',
    'minimum')
inv('ENABLE4', 'ENABLE4B', 'LENABLE4', 0.42, 0.42, 'drives the tail enable of U4 sampler, one 2 um gate, minimum', 'minimum')
finish('codedrv.py')
