"""Redbiq: measurements, bench post-processing and the production trim procedure.

Modules:
    wrdata   strict reader (and writer) of ngspice `wrdata` files
    measure  pure measurement functions (-3 dB point, pole Q fit, harmonics, settling,
             loop gain by Tian's method)
    post     `python3 -m redbiq.post KIND`: bench post-processing, prints `name = number`
    trim     `python3 -m redbiq.trim`: the production trim procedure (command bench)
    stepped  the trim's stepped-tone back end (model and tester); `python3 -m redbiq.stepped`
             its one transient run on transistors (make stepped-tone)
    model    `python3 -m redbiq.model`: the model from block benches (command bench `model`)
    mcsum    summary of mismatch runs (make mc)
"""


class DataError(Exception):
    """A missing, garbled or unusable input: the caller exits non-zero with this message."""
