# ----------------------------------------------------------------------
# calibrate_logs.toml  Calibration logs that must be refused
# ----------------------------------------------------------------------
# Each case edits calibrate_tt.txt: the line that starts with `line` is
# replaced by `text`, or dropped when text is absent. words must appear
# in the message.

[[case]]
label = "missing_delay"
line  = "tplh_c10"
words = ["lacks the measures tplh_c10"]

[[case]]
label = "missing_charge"
line  = "qin_fall"
words = ["lacks the measures qin_fall"]

[[case]]
label = "garbled_number"
line  = "tphl_c5"
text  = "tphl_c5             =  1.936341x-11 targ=  2.198634e-10 trig=  2.005000e-10"
words = ["measure tphl_c5 is garbled"]

[[case]]
label = "empty_value"
line  = "tphl_c5"
text  = "tphl_c5             ="
words = ["measure tphl_c5 is garbled"]

[[case]]
label = "no_equals_sign"
line  = "tphl_c5"
text  = "tphl_c5             1.936341e-11"
words = ["lacks the measures tphl_c5"]

[[case]]
label = "not_a_number"
line  = "tplh_c20"
text  = "tplh_c20            =  nan"
words = ["measure tplh_c20 is not a number"]

[[case]]
label = "failed_measure"
line  = "tplh_c20"
text  = "Error: measure  tplh_c20  targ(TARG) : out of interval"
words = ["out of interval"]

[[case]]
label = "failed_word"
line  = "tplh_c20"
text  = " meas tran tplh_c20 trig v(in) val=6.000000e-01 fall=1 targ v(y20) val=6.000000e-01 rise=1 failed!"
words = ["failed!"]

[[case]]
label = "simulator_error"
line  = "No. of Data Rows"
text  = "Error: unknown subckt: x0 y0 in vdd vss sg13g2_inv_1"
words = ["unknown subckt"]

[[case]]
label = "repeated_measure"
line  = "Note: Simulation executed"
text  = "tphl_c0             =  8.2e-12"
words = ["measure tphl_c0 appears twice"]
