# Design failures

## First tone run at tt gives 3.3 dB
The first whole-amplifier transient (tone deck at tt, 170 ns) gave 3.3 dB of gain. An AC run
from the same operating point gives 18.6 dB from the source voltage to rfout at 3.5 GHz,
rising to 22.5 dB at 4 GHz, so the interstage and output tanks resonate above the band, and
the driver's common-source device sits at 0.43 V of Vds. Fix: retune the interstage coil and
the output shunt capacitor down to 3.5 GHz, and lower vbd so that M1 of the driver leaves
saturation headroom. Not yet done.
