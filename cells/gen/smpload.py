# Sampled-phase dummy sheet
from sheet import dev, pins, finish

pins([('ipin','SMP'),('iopin','VDDA'),('iopin','VSS')])

# as the chopper's input inverter or the local complement of ph0
dev('pfet','MLP',0,0,0.84,0.15,1,'load','SMP','VDDA','VDDA','as MIP of the chopper, so an unsampled phase carries the same load')
dev('nfet','MLN',0,150,0.42,0.65,1,'load','SMP','VSS','VSS','as MIN of the chopper')

# the next inverter's gate, as that inverter drives
dev('pfet','MNP',300,0,0.84,0.3,1,'next','load','VDDA','VDDA','as MDP of the chopper')
dev('nfet','MNN',300,150,0.42,0.3,1,'next','load','VSS','VSS','as MDN of the chopper')
finish('smpload.py')
