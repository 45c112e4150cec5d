# Slicer latch offset

The first strongarm cut (48-fin lvt input pair, 32-fin tail, 12-fin lvt latch NMOS) had an input-referred offset sigma of 6.4 mV at tt, against the 4.5 mV share for the slicer. The figure came from schematic transients with the input ramped under a 4 GHz clock and a threshold shift put on one device at a time. The cross-coupled NMOS contributed 4.8 mV, more than the input pair, because the heavy tail drove the pair at a high overdrive and the latch took over before the pair had built up much gain. A larger latch NMOS did not help, since its sensitivity grew with its size. The fix is a 6-fin tail and an rvt input pair, which lower the pair's overdrive, with slvt latch NMOS, which act as cascodes until regeneration starts and pass little of their own threshold error. At tt and 0.52 V common mode the latch share fell to about 1.6 mV and the slicer total to about 4.4 mV. The slower integration is absorbed by the resolve-time margin.
