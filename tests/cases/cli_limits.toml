# ----------------------------------------------------------------------
# cli_limits.toml  Cell commands just past a size or drive limit
# ----------------------------------------------------------------------
# arguments follow "cell"; words must appear in the message on stderr.

[[case]]
label     = "eight_leaves"
arguments = ["--expr", "!(A & B | C & D | E & F | A & B)", "--name", "us_a2222oi_1"]
words     = ["8 input occurrences", "the limit is 7"]

[[case]]
label     = "series_orders"
arguments = ["--expr", "!(A & B & C & D & E & F | A)", "--name", "us_a61oi_1"]
words     = ["1440 combinations of series orders", "the limit is 720"]

[[case]]
label     = "seven_inputs"
arguments = ["--expr", "!(A & B & C & D & E & F & G)", "--name", "us_nand7_1"]
words     = ["7 inputs", "the limit is 6"]

[[case]]
label     = "drive_five"
arguments = ["--expr", "!(A & B)", "--drive", "5", "--name", "us_nand2_5"]
words     = ["--drive must be 1 to 4, got 5"]

[[case]]
label     = "drive_zero"
arguments = ["--expr", "!(A & B)", "--drive", "0", "--name", "us_nand2_0"]
words     = ["--drive must be 1 to 4, got 0"]
