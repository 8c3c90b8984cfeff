from .constraints import bit_input_delays
from .margins import launch_delays, least_margins, worst_over_bits
from .noise import device_noise, group_power, read_print, root_sum_square, stages_noise, stages_power_factor
from .reconstruct import fit_line, fit_stage, reconstruct
from .sine import enob_of_codes, enob_of_reconstruction, fit_sine
from .wrdata import read_wrdata
