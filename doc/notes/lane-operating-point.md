# Lane: no operating point with the demux in place

The first transistor lane stopped before its transient: gmin and source stepping both failed. The
demux's single-phase flops have nodes with no DC path to either rail while the clocks are parked,
so the operating point is not defined, and `.option rshunt=1e9` did not make it converge for the
whole slice. The lane bench now makes a run of one step with `uic` only to learn the demux's node
names, and starts the first ring run with every demux node held at 0 V by `.ic` and the ring held
in a differential state. Later runs restart from the recorded state of the clocking and demux.

With every wire load doubled (0.3 fF) at ff, the lane's main run stopped at its first time point
("timestep too small") although the settling run before it had converged from the same recorded
state. The settling run carries `.option rshunt=1e12` and the main run did not. The main run now
carries the same shunt (1 pA a volt, far below any current of the slice), and the ff deck of that
study then passes its operating point.
