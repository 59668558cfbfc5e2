Design notes
============

These notes keep each design failure met while the first loop was built, with its cause and its
fix, and the figures that the block benches gave on the way. Every figure here comes from the
schematic (transistors and kit devices, no layout) unless it says otherwise. Figures from the
behavioural stand-ins say so.

Loop and benches
----------------

Behavioural loop first
   The loop was first closed on the stand-ins in ``benches/behavioural`` (a phase-integrating
   oscillator of 100 MHz/V, a pump of 1.0 mA, XSPICE flip-flops and divider, the planned filter).
   From a 0.199 ns step at 2.40 GHz it settled within 2% of the step in 795 ns, with a largest
   VCTRL excursion of 0.175 V and 0.46 ppm over the last 40 reference cycles. The excursion agrees
   with the planned 0.9 V per nanosecond of phase error. These figures are from the stand-ins, not
   from the model or the transistors.

Phase integrator with no DC path
   The stand-in oscillator integrates its frequency on a 1 F capacitor, and its operating point
   failed with a singular matrix. Its current now starts at time zero and a 1 TΩ resistor gives
   the node a DC path.

Phase run disturbed after the release
   The first version of the loop bench took the divider's phase from edges after the pump was
   enabled. The arbitrary reference phase of that run then pulled the loop, so the predicted edges
   were wrong by nanoseconds. The phase run now keeps the pump disabled throughout, and the edge
   after the release is extrapolated from the free-running divider.

Frequency error from the end edges alone
   Over 40 reference cycles, 3 ps of edge jitter at either end reads as 6 ppm. The frequency of the
   divided clock is now the least-squares slope of edge time against edge count.

Operating point of the whole loop
   The loop deck's operating point ended in NaN at typ and in a singular matrix at fast, because
   the self-biased buffers hold the divider clock at mid-rail and leave every TSPC stage half on.
   The deck now holds both buffer outputs low with ``.ic`` for the operating point only.

Cost of the transistor loop
   The whole transistor loop costs about 19 ms of CPU per accepted time point at typ (a 20 ns run:
   2,855 points, 55 s of transient), with 3.6 Newton iterations a point, and device evaluation takes
   over 90% of it. At 8 ps steps, 1.8 µs of loop would take about 55 minutes, over the 30 minutes
   a corner. The loop deck therefore drives its static controls through resistors rather than
   through kit buffers, uses KLU and a reltol of 2e-3, releases the detector at 30 ns, and runs
   800 ns of settling plus 40 measured cycles. Looser abstol and vntol broke the operating point.
