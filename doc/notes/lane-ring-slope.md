# Lane: ring row missed at ss on the model's fine slope

After the whole-slice settling run was changed to a mean over whole clk1g cycles, the lane still
missed its ring row at ss (0.036 % against the corrected model, 0.03 % allowed). The settling
run was suspected first, because the ring supply's time constant is 4.3 ns there. A whole-slice
run of 8.5 ns at the settling code showed the ring flat within 0.003 % from 2.5 ns to the end,
so the 4 ns run had settled. A second run from the same state at the lane's trained fine code
(409 against the settling run's 403) ran at 4.00149 GHz against 3.99492 GHz, 0.027 % a code,
while the model corrected at code 403 gave 0.019 % a code. The model's slope came from a fit of
frequency against DAC current over five ring runs spread over every band, and the correction
scaled the whole table by one ratio, so the six codes between the settling code and the trained
code carried the slope's error of about 30 %. The lane's own figure, 0.024 % a code over the
codes it visited, agreed with the second run.

The lane bench now measures the slope where the lane will run. After the prerun, a short run of
the clocking block alone starts from the prerun's state at a fine code 16 away and gives the
ring's frequency after 2.5 ns. The band's table is then scaled in log frequency about the
settling code so that it meets both runs, before the ratio from the whole-slice run is applied
(`RingModel.with_slope`). The code is static in that run from its start, because switching it
within the prerun kicked vbp, and the ring then took the supply's time constant to recover
(still 0.01 % off 4 ns after the step at tt).

Figures are schematic, from development runs of the lane bench and of single decks cut from it
(`signoff sim signoff/rx.toml lane --corner ss` and the settling deck run by hand at 8.5 ns and
at code 409). With the slope run the lane meets the row at every corner, -0.002, 0.022 and -0.002 % at tt, ss
and ff, with slope factors of 1.31, 1.28 and 1.25 (lane runs `signoff sim signoff/rx.toml lane
--corner tt,ss,ff`, schematic with the model and logic).
