# Clocking: start from the equal-output state relied on rounding

A current-fed four-stage ring of inverter pairs has a consistent state in which both outputs of each stage are equal and the stages alternate low and high.
With the latch pair at half the main pair this state is unstable, but a prototype whose force devices were mirrored onto both outputs was exactly symmetric, and it left the state only through numerical rounding (about 10 uV of difference after 0.5 ns and full swing after about 2 ns at tt).
A start that depends on rounding can't be trusted at other corners or time steps.
The cell now carries its force NMOS on `outp` alone, so the two outputs of every stage differ by that device's load and leakage.
Any common-mode movement then produces a difference that the latch pair amplifies, and the ring leaves the equal-output state within about 0.4 ns.
Run on the schematic at band 0 and fine code 0 with 14 fF on each phase, `benches/ringstart.sp` gave 1.64 ns at tt, 1.66 ns at ss and 1.56 ns at ff.
With the real slicer, demux and divider clocks on the phases the same bench gives 1.62, 1.63 and 1.55 ns (`signoff sim signoff/rx.toml ringstart` at each corner).
