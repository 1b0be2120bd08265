# Sampled-phase dummy sheet
from sheet import dev, pins, finish

pins([('ipin','SMP'),('iopin','VDDA'),('iopin','VSS')])

# as the chopper's complement inverter
dev('pfet','MDP',0,0,0.84,0.3,1,'smpb','SMP','VDDA','VDDA','as MDP of the chopper, so an unsampled phase carries the same load')
dev('nfet','MDN',0,150,0.42,0.3,1,'smpb','SMP','VSS','VSS','as MDN of the chopper')

# one swap gate on, one off, as in either chop state
dev('nfet','MA0N',300,0,0.42,0.15,1,'inp','VDDA','SMP','VSS','as MA0N of the chopper, held on')
dev('pfet','MA0P',300,150,0.42,0.15,1,'inp','VSS','SMP','VDDA','as MA0P of the chopper, held on')
dev('nfet','MA1N',600,0,0.42,0.15,1,'inn','VSS','SMP','VSS','as MA1N of the chopper, held off')
dev('pfet','MA1P',600,150,0.42,0.15,1,'inn','VDDA','SMP','VDDA','as MA1P of the chopper, held off')

# sampler input gate behind the open switch
dev('nfet','MIN',900,0,0.42,0.15,1,'VSS','inp','VSS','VSS','as MINP of the sampler')
finish('smpload.py')
