# Terminator sheet
from sheet import dev, pins, finish

pins([('ipin','INP'),('ipin','INN'),('iopin','VDDA'),('iopin','VSS')])
dev('pfet','MP1',0,0,0.64,0.5,1,'OUTN','INP','VDDA','VDDA','as MP1 of the delay cell, so tap 8 carries the gate load of a next cell')
dev('nfet','MN1',0,100,0.42,0.66,1,'OUTN','INP','VSS','VSS','as MN1 of the delay cell')
dev('pfet','MP2',0,250,0.64,0.5,1,'OUTP','INN','VDDA','VDDA','as MP1')
dev('nfet','MN2',0,350,0.42,0.66,1,'OUTP','INN','VSS','VSS','as MN1')
finish('term.py')
