# Sampler sheet
from sheet import dev, pins, finish

pins([('ipin','CK'),('ipin','EN'),('ipin','INP'),('ipin','INN'),('ipin','S'),('ipin','SB'),
      ('opin','EDGE'),('iopin','VDDA'),('iopin','VSS')])

# tail, enable and input pair
dev('nfet','MT',0,0,1,0.15,1,'tail','CK','enable','VSS','clocked straight by the phase, so no gate adds its delay spread to the sampling instant')
dev('nfet','MEN',0,150,2,0.15,1,'enable','EN','VSS','VSS','below the clock device and twice its width, so it adds little to the tail resistance')
dev('nfet','MINP',300,0,0.42,0.15,1,'sumleft','INP','tail','VSS','minimum pair: the inputs are sharp phases, so offset hardly moves the flip, and a small gate keeps the kick on the sampled phase low')
dev('nfet','MINN',600,0,0.42,0.15,1,'sumright','INN','tail','VSS','as MINP')

# regenerative latch
dev('nfet','MNL',300,300,0.84,0.15,1,'outl','outr','sumleft','VSS','latch nfets twice the pair, for a fast regeneration')
dev('nfet','MNR',600,300,0.84,0.15,1,'outr','outl','sumright','VSS','as MNL')
dev('pfet','MPL',300,450,0.84,0.15,1,'outl','outr','VDDA','VDDA','as MNL')
dev('pfet','MPR',600,450,0.84,0.15,1,'outr','outl','VDDA','VDDA','as MNL')

# reset while the phase is low
dev('pfet','MRL',900,0,0.84,0.15,1,'outl','CK','VDDA','VDDA','wide, so both outputs are high before the chop state turns the steering over')
dev('pfet','MRR',900,150,0.84,0.15,1,'outr','CK','VDDA','VDDA','as MRL')
dev('pfet','MRSL',900,300,0.42,0.15,1,'sumleft','CK','VDDA','VDDA','minimum, resets the pair drains so no charge is left from the last decision')
dev('pfet','MRSR',900,450,0.42,0.15,1,'sumright','CK','VDDA','VDDA','as MRSL')

# steering by the chop state, turned over only while both outputs are reset high
dev('nfet','MSAN0',1200,0,0.42,0.15,1,'seta','SB','outl','VSS','minimum switches, they pass only the falling output')
dev('pfet','MSAP0',1200,150,0.42,0.15,1,'seta','S','outl','VDDA','as MSAN0')
dev('nfet','MSAN1',1200,300,0.42,0.15,1,'seta','S','outr','VSS','as MSAN0')
dev('pfet','MSAP1',1200,450,0.42,0.15,1,'seta','SB','outr','VDDA','as MSAN0')
dev('nfet','MSBN0',1500,0,0.42,0.15,1,'setb','SB','outr','VSS','as MSAN0')
dev('pfet','MSBP0',1500,150,0.42,0.15,1,'setb','S','outr','VDDA','as MSAN0')
dev('nfet','MSBN1',1500,300,0.42,0.15,1,'setb','S','outl','VSS','as MSAN0')
dev('pfet','MSBP1',1500,450,0.42,0.15,1,'setb','SB','outl','VDDA','as MSAN0')

# output latch of two NAND gates, set low-active
dev('pfet','MQP1',1800,0,0.42,0.15,1,'Q','seta','VDDA','VDDA','minimum NAND, it drives only its twin and the output inverter')
dev('pfet','MQP2',1800,150,0.42,0.15,1,'Q','QB','VDDA','VDDA','as MQP1')
dev('nfet','MQN1',1800,300,0.84,0.15,1,'Q','QB','qstack','VSS','stacked nfets twice as wide as the pfets for a balanced NAND')
dev('nfet','MQN2',1800,450,0.84,0.15,1,'qstack','seta','VSS','VSS','as MQN1')
dev('pfet','MQBP1',2100,0,0.42,0.15,1,'QB','setb','VDDA','VDDA','as MQP1')
dev('pfet','MQBP2',2100,150,0.42,0.15,1,'QB','Q','VDDA','VDDA','as MQP1')
dev('nfet','MQBN1',2100,300,0.84,0.15,1,'QB','Q','qbstack','VSS','as MQN1')
dev('nfet','MQBN2',2100,450,0.84,0.15,1,'qbstack','setb','VSS','VSS','as MQN1')

# output driver
dev('pfet','MOP',2400,0,0.84,0.15,1,'EDGE','QB','VDDA','VDDA','drives the EDGE route, the controller input and the power-down clamp')
dev('nfet','MON',2400,150,0.42,0.15,1,'EDGE','QB','VSS','VSS','half the pfet for equal edges')
finish('strongarm.py')
