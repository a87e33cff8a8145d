"""figtoa measurement code: jitter and threshold extraction from ngspice output.

Product code: the benches' post scripts call it, and tests/ checks it against
signals with known answers. Every reader fails loudly (MeasureError, exit 1) on
a missing, empty or garbled input, never with a zero or a stale figure.
"""
