# OpenROAD flow of the calibration FSM
