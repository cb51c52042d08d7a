from nasrel.measure import crossings, edge_offsets, frequency_error_ppm, mean_power_mw, phase_error_ps, spur_dbc, worst
from nasrel.waveform import MeasurementError, read_table
