# ============================================================================
# __init__.py   Measurement functions of the flaxsig modulator
# ============================================================================

from flaxsig.bitstream import (
    density_error_pct_fs,
    equivalent_density,
    equivalent_input,
    ideal_modulator,
    ones_density,
)
from flaxsig.records import (
    Wrdata,
    bits_from_q,
    check_waveform,
    crossings,
    read_wrdata,
    sample,
)
from flaxsig.settling import settle_time, worst_settle_time
from flaxsig.spectrum import SpectrumResult, sndr

__all__ = [
    "SpectrumResult",
    "Wrdata",
    "bits_from_q",
    "check_waveform",
    "crossings",
    "density_error_pct_fs",
    "equivalent_density",
    "equivalent_input",
    "ideal_modulator",
    "ones_density",
    "read_wrdata",
    "sample",
    "settle_time",
    "sndr",
    "worst_settle_time",
]
