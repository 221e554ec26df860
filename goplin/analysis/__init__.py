# ----------------------------------------------------------------------------
# analysis  Figures extracted from simulation output
# ----------------------------------------------------------------------------

from .waveform import AnalysisError
