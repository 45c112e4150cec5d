# Lane: start phase 0.15 UI off at ff

The closed lane at ff sampled its first compared bit 0.115 UI before the eye centre at the
slicer input, against a trained phase of +0.037 UI, an error of -0.152 UI against the row's
±0.05 UI (`signoff sim signoff/rx.toml lane --corner tt,ss,ff`, schematic; -0.047 UI at tt and
-0.049 UI at ss). The model's eye centre (1679.6 ps after launch at peaking code 9) agreed within
1.1 ps with a transient of the front end alone with its slicers held (1678.5 ps), but the lane's
eye centre lay at 1689.0 ps. In the lane the eight slicers are clocked, and their kickback dents
the slicer-input eye at the data sampling instant, so the eye has two humps and its best height
falls on the later one, 0.08 UI after the midpoint of its crossings. The bang-bang loop centres
on the crossings, so the sampling instant stays near that midpoint.

The model has no kickback, so its eye centre can't follow this shift. The row stays open
(signoff/pending) until the model carries the slicers' kickback or the slicer's input is
isolated from it.

## Second look

A least-squares fit of each lane run's slicer input on its sent bits, with a pulse of 124 UI,
left 0.7 to 1.4 mV rms, so the lane is linear in its bits to that level and the kickback is a
part of its effective pulse (the decisions are the bits). That pulse sits 0.012, 0.025 and
0.145 UI later than the model's by best height at tt, ss and ff, and 0.04 UI later by the middle
of its open span at every corner. The lane's eye at ff has two humps of 194 and 198 mV, 0.2 UI
apart, and its best height took the later one. A development run with the kick in the model
put the best height on the earlier hump at ff (194.5 against 193 mV), and the row then read
+0.195 UI. The best height is therefore no reference for a phase on this eye.

Two bench faults added to it. The ring's first cycles after the restart from the recorded state
run up to 4 ps off the settled edges and settle 1.5 ps early at tt, and the pattern's start was
set from the settled edges.

Three changes were tried.

1. A restart probe: a 1.5 ns run of the whole slice from the recorded state at the trained code,
   before the pattern reaches the slicers, whose last ck0 edge now sets the pattern's start.
   The lane's first edges then land where the start assumed (restart offsets of 0.7 and -0.9 ps
   against the settled edges at ss and ff in development runs).
2. The kick in the model. A block run of the channel, front end and eight slicers, clocked and
   parked, gave each decision's kick by a fit on the sent bits (-12.4 mV at the sampling instant
   at tt, 0.35 mV rms left), and the model added it to its pulse. It brought the model's eye
   centre within 1 ps of the lane's at ff and met the row at ss (-0.020 UI), but it raised the
   logic bench's tracking dither at the 0.025 % step from 0.027 to 0.034 to 0.036 UIpp over
   seeds, above that case's 0.032 UIpp, and the run at ff landed on the other hump. It was
   taken out again.
3. The row is judged against the middle of each eye's open span, for the lane and the model
   alike, which does not move between the humps. The model's trained phase lies within 0.003 UI
   of its own middle at every corner. On the stored runs without the probe it read -0.071,
   -0.069 and -0.044 UI.

With the probe and the middle, and without the kick in the model, the row reads -0.037, -0.051
and -0.043 UI at tt, ss and ff (lane runs `signoff sim signoff/rx.toml lane --corner tt,ss,ff`,
schematic with the model and logic), so it still misses at ss by 0.001 UI. What is left is the
kick's shift of the lane's eye middle, 0.04 UI later than the model's at every corner in the
fits above. The model carries it only with the kick in its slicer samples, and that pushed the
logic bench's tracking dither at the 0.025 % step over its 0.032 UIpp. The row stays open in
signoff/pending until the slicers' kick is neutralised in `strongarm`, or the logic's tracking
dither has room for the kick in the model.
