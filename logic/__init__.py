# Logic bench and reset test of the calibration FSM
