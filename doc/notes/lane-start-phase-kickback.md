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
