channel bench: AC and pulse response between 50 ohm terminations
* ============================================================================
* channel_bench.sp  channel AC and pulse testbench
* ============================================================================
.include channel.sp

* differential source, 1 V open circuit, 50 ohm per leg
* The pulse is 62.5 ps wide at 50% with 15 ps edges, rising at 100 ps.
Vacp     srcp     0        dc 0 ac  0.5 pwl(0 0 92.5p 0 107.5p  0.5 155p  0.5 170p 0)
Vacn     srcn     0        dc 0 ac -0.5 pwl(0 0 92.5p 0 107.5p -0.5 155p -0.5 170p 0)
Rsrcp    srcp     inp      50
Rsrcn    srcn     inn      50

Xchannel inp      inn      outp     outn     channel

Rloadp   outp     0        50
Rloadn   outn     0        50

.control
ac lin 401 10meg 20g
wrdata channel_ac.txt v(outp)-v(outn) v(inp)-v(inn)
tran 1p 6n 0 1p
wrdata channel_pulse.txt v(outp)-v(outn)
quit
.endc
.end
