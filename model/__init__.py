"""kapok-duplex model: the peak-distortion and statistical model of one lane end
(the architecture, section 5), built only from the block figures (figures.json).

Modules: figures (reading and checking figures.json), prbs (the project's
PRBS7 and its template shares), far (the far end's data at the sampling
instant), echo (own residual echo as a superposition of measured responses),
slicer (offsets, trims and the offset calibration), ber (the error-rate
estimates of "Bit error rate evaluation in high speed communication channels",
equations 1 to 14), margin (eye, margins and the lane's agreement figures),
clock (the delay code), fit (starting echo codes), link (the EndModel of the
logic bench), run (the command the blocks bench calls).
"""
