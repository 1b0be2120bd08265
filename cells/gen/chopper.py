# Chopper sheet
from sheet import dev, pins, finish

pins([('ipin','PH'),('ipin','SMP'),('ipin','EN'),('opin','INP'),('opin','INN'),('opin','S'),('opin','SB'),
      ('iopin','VDDA'),('iopin','VSS')])

# sampled phase through two inverters, which delay it to match the sampler's late sampling instant
dev('pfet','MIP',-300,0,0.84,0.15,1,'smpb','SMP','VDDA','VDDA','twice the nfet, so the two inverted copies cross near mid-supply')
dev('nfet','MIN',-300,150,0.42,0.65,1,'smpb','SMP','VSS','VSS','long, so its falling edge delays the sampled phase by the sampler'"'"'s late sampling instant')
dev('pfet','MDP',0,0,0.84,0.3,1,'smpd','smpb','VDDA','VDDA','twice the nfet, as MIP')
dev('nfet','MDN',0,150,0.42,0.3,1,'smpd','smpb','VSS','VSS','L 0.3 for a little matching at small load')

# swap: state 0 passes the delayed phase to INP, state 1 to INN
dev('nfet','MA0N',300,0,0.42,0.15,1,'INP','SB','smpd','VSS','minimum switches, fully on for rail-to-rail phases')
dev('pfet','MA0P',300,150,0.42,0.15,1,'INP','S','smpd','VDDA','as MA0N')
dev('nfet','MB0N',300,300,0.42,0.15,1,'INN','SB','smpb','VSS','as MA0N')
dev('pfet','MB0P',300,450,0.42,0.15,1,'INN','S','smpb','VDDA','as MA0N')
dev('nfet','MA1N',600,0,0.42,0.15,1,'INN','S','smpd','VSS','as MA0N')
dev('pfet','MA1P',600,150,0.42,0.15,1,'INN','SB','smpd','VDDA','as MA0N')
dev('nfet','MB1N',600,300,0.42,0.15,1,'INP','S','smpb','VSS','as MA0N')
dev('pfet','MB1P',600,450,0.42,0.15,1,'INP','SB','smpb','VDDA','as MA0N')

# clock phases for the toggle, delayed by two gates so the state turns over after the sampler's
# reset; the first is a NAND with the sampler's enable, so a stopped unit's toggle stops too
dev('pfet','MCIP',900,0,0.42,0.15,1,'phi','PH','VDDA','VDDA','minimum, the only toggle load on the phase')
dev('nfet','MCIN',900,150,0.42,0.15,1,'phi','PH','cstack','VSS','as MCIP')
dev('pfet','MCEP',600,600,0.42,0.15,1,'phi','EN','VDDA','VDDA','as MCIP, holds the toggle while the unit is stopped')
dev('nfet','MCEN',900,600,0.42,0.15,1,'cstack','EN','VSS','VSS','as MCIP')
dev('pfet','MCDP',900,300,0.42,0.15,1,'phd','phi','VDDA','VDDA','as MCIP')
dev('nfet','MCDN',900,450,0.42,0.15,1,'phd','phi','VSS','VSS','as MCIP')

# master, open while the phase is high
dev('nfet','MMN',1200,0,0.42,0.15,1,'m','phd','SB','VSS','minimum latch switches, the toggle runs once a period')
dev('pfet','MMP',1200,150,0.42,0.15,1,'m','phi','SB','VDDA','as MMN')
dev('pfet','MMIP',1200,300,0.42,0.15,1,'mb','m','VDDA','VDDA','as MMN')
dev('nfet','MMIN',1200,450,0.42,0.15,1,'mb','m','VSS','VSS','as MMN')
dev('pfet','MMKP1',1500,0,0.42,0.15,1,'mkp','mb','VDDA','VDDA','minimum keeper')
dev('pfet','MMKP2',1500,150,0.42,0.15,1,'m','phd','mkp','VDDA','as MMKP1, on while the phase is low')
dev('nfet','MMKN2',1500,300,0.42,0.15,1,'m','phi','mkn','VSS','as MMKP1')
dev('nfet','MMKN1',1500,450,0.42,0.15,1,'mkn','mb','VSS','VSS','as MMKP1')

# slave, open while the phase is low, so the state turns over at the falling edge
dev('nfet','MSN',1800,0,0.42,0.15,1,'x','phi','mb','VSS','as MMN')
dev('pfet','MSP',1800,150,0.42,0.15,1,'x','phd','mb','VDDA','as MMN')
dev('pfet','MSIP',1800,300,0.84,0.15,1,'S','x','VDDA','VDDA','drives four swap gates, four steering gates and the next inverter')
dev('nfet','MSIN',1800,450,0.42,0.15,1,'S','x','VSS','VSS','half the pfet for equal edges')
dev('pfet','MSKP1',2100,0,0.42,0.15,1,'skp','S','VDDA','VDDA','minimum keeper')
dev('pfet','MSKP2',2100,150,0.42,0.15,1,'x','phi','skp','VDDA','as MSKP1, on while the phase is high')
dev('nfet','MSKN2',2100,300,0.42,0.15,1,'x','phd','skn','VSS','as MSKP1')
dev('nfet','MSKN1',2100,450,0.42,0.15,1,'skn','S','VSS','VSS','as MSKP1')

# complement of the state
dev('pfet','MBP',2400,0,0.84,0.15,1,'SB','S','VDDA','VDDA','as MSIP')
dev('nfet','MBN',2400,150,0.42,0.15,1,'SB','S','VSS','VSS','as MSIN')
finish('chopper.py')
