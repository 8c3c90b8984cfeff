from .margins import least_margins, worst_over_bits
from .reconstruct import fit_line, fit_stage, reconstruct
from .sine import enob_of_codes, enob_of_reconstruction, fit_sine
from .wrdata import read_wrdata
