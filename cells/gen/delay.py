# Delay cell sheet
from sheet import dev, pins, finish

P = dict(inv_wp=0.64, inv_lp=0.5, inv_wn=0.42, inv_ln=0.66,
         tg_w=0.42, tg_l=0.15, tg_nf=[2, 2, 2, 2, 2, 2, 4], range_tg_nf=4,
         cap_w=0.5, cap_l=0.9, range_w=1.0, range_nf=36, fine_w=0.42, fine_l=0.3,
         cross_w=0.42, cross_l=1)

ports = [('ipin','INP'),('ipin','INN'),('opin','OUTP'),('opin','OUTN')] + \
  [('ipin',f'C{k}') for k in range(7)] + [('ipin',f'CB{k}') for k in range(7)] + \
  [('ipin',f'F{k}') for k in range(6)] + [('ipin','V'),('ipin','R'),('ipin','RB'),('iopin','VDDA'),('iopin','VSS')]
pins(ports)

sides = [('N','OUTN','INP'), ('P','OUTP','INN')]
notes = {
 'MP': 'weak pfet sets the rate, about 240 fF a node at lock; L = 0.5 keeps the gate load on the driving cell small',
 'MN': 'nfet for equal rise and fall with the pfet',
 'MTN': {k: 'two fingers share the node-side drain, so the off state adds one junction' for k in range(6)},
 'MTP': 'as the nfet of this switch',
}
notes['MTN'][6] = 'four fingers, so the 64-unit bit keeps its share of the delay at ss'
for i,(s,node,inp) in enumerate(sides):
    y = 300*i
    first = i == 0
    dev('pfet', f'MP{i+1}', 0, y, P['inv_wp'], P['inv_lp'], 1, node, inp, 'VDDA', 'VDDA', notes['MP'] if first else 'as MP1')
    dev('nfet', f'MN{i+1}', 0, y+100, P['inv_wn'], P['inv_ln'], 1, node, inp, 'VSS', 'VSS', notes['MN'] if first else 'as MN1')

# weak cross-coupling between the halves
if P['cross_l']:
    note = ('weak cross-coupled pair: pulls P and N through their crossing together, so a skew '
            'between the halves dies out along the line instead of alternating from tap to tap')
    dev('pfet', 'MP3', 0, 700, P['cross_w'], P['cross_l'], 1, 'OUTN', 'OUTP', 'VDDA', 'VDDA', note)
    dev('nfet', 'MN3', 0, 800, P['cross_w'], P['cross_l'], 1, 'OUTN', 'OUTP', 'VSS', 'VSS', 'as MP3')
    dev('pfet', 'MP4', 0, 1000, P['cross_w'], P['cross_l'], 1, 'OUTP', 'OUTN', 'VDDA', 'VDDA', 'as MP3')
    dev('nfet', 'MN4', 0, 1100, P['cross_w'], P['cross_l'], 1, 'OUTP', 'OUTN', 'VSS', 'VSS', 'as MP3')

for i,(s,node,inp) in enumerate(sides):
    first = i == 0
    x = 1500 + 2000*i
    y = 0
    unit = round(P['cap_w']*P['cap_l'], 3)
    for k in range(7):
        nf = P['tg_nf'][k]
        xn = f'XC{k}{s}'
        dev('nfet', f'MTNC{k}{s}', x, y, round(P['tg_w']*nf, 3), P['tg_l'], nf, node, f'C{k}', xn, 'VSS',
            notes['MTN'][k] if first else f'as MTNC{k}N')
        dev('pfet', f'MTPC{k}{s}', x+500, y, round(P['tg_w']*nf, 3), P['tg_l'], nf, node, f'CB{k}', xn, 'VDDA',
            notes['MTP'] if first else f'as MTPC{k}N')
        dev('nfet', f'MCC{k}{s}', x+1000, y, round(P['cap_w']*2**k, 3), P['cap_l'], 2**k, 'VSS', xn, 'VSS', 'VSS',
            (f'coarse bit {k}, {2**k} units of {unit} um2; the unit sets a span that covers the slow rate at ff_cold' if k == 0 else f'coarse bit {k}, {2**k} units') if first else f'as MCC{k}N')
        y += 150
    nf = P['range_tg_nf']
    dev('nfet', f'MTNR{s}', x, y, round(P['tg_w']*nf, 3), P['tg_l'], nf, node, 'R', f'XR{s}', 'VSS',
        'range switch, as coarse bit 6' if first else 'as MTNRN')
    dev('pfet', f'MTPR{s}', x+500, y, round(P['tg_w']*nf, 3), P['tg_l'], nf, node, 'RB', f'XR{s}', 'VDDA',
        'as the nfet of this switch' if first else 'as MTPRN')
    dev('nfet', f'MCR{s}', x+1000, y, round(P['range_w']*P['range_nf'], 3), P['cap_l'], P['range_nf'], 'VSS', f'XR{s}', 'VSS', 'VSS',
        f'range bank, {P["range_nf"]} fingers of {P["range_w"]*P["cap_l"]} um2, spare at both ends of the slow rate at ss_hot and ff_cold' if first else 'as MCRN')
    y += 150
    for k in range(6):
        nf = 2**k
        dev('nfet', f'MF{k}{s}', x, y, round(P['fine_w']*nf, 3), P['fine_l'], nf, f'F{k}', node, f'F{k}', 'VSS',
            (f'fine bit 0, one unit; L = {P["fine_l"]} gives about 23 ps at tt, the least that keeps 2 % tracking at ff_cold slow' if k == 0 else f'fine bit {k}, {nf} units') if first else f'as MF{k}N')
        y += 150
    dev('nfet', f'MV{s}', x, y, P['fine_w'], P['fine_l'], 1, 'V', node, 'V', 'VSS',
        'vernier, one fine unit' if first else 'as MVN')
finish('delay.py')
