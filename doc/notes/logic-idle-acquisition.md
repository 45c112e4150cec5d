# Logic: an idle far end ended training for good

With the far end idle at bring-up and the data slicers' offsets at +5, -4, -7 and +3 mV, the
lock test correctly failed every window, but the acquisition step's 8 µs time-out moved the
sequencer to its failure state, which only a restart leaves. Data that started at 20 µs never
locked (logic bench, case idle_then_data).

An acquisition time-out now sets `train_fail` and failure code 5 and keeps the sequencer in
acquisition, where it reloads the searched code and goes on testing windows. `train_fail` falls
when a window passes. The same case then locked 3.2 µs after the data started.
