# ----------------------------------------------------------------------
# cli_requests.toml  Cell commands refused for their names or options
# ----------------------------------------------------------------------
# arguments follow "cell"; words must appear in the message on stderr.

[[case]]
label     = "output_as_input"
arguments = ["--expr", "!(Y & B)", "--name", "us_bad_1"]
words     = ["input Y is reserved", "output"]

[[case]]
label     = "supply_vdd_as_input"
arguments = ["--expr", "!(A & VDD)", "--name", "us_bad_1"]
words     = ["input VDD is reserved", "supply"]

[[case]]
label     = "supply_vss_as_input"
arguments = ["--expr", "!(VSS | B)", "--name", "us_bad_1"]
words     = ["input VSS is reserved", "supply"]

[[case]]
label     = "ground_as_input"
arguments = ["--expr", "!(GND | B)", "--name", "us_bad_1"]
words     = ["input GND is reserved", "ngspice"]

[[case]]
label     = "pull_down_net_as_input"
arguments = ["--expr", "!(A & N1)", "--name", "us_bad_1"]
words     = ["input N1 is reserved", "internal net"]

[[case]]
label     = "pull_up_net_as_input"
arguments = ["--expr", "!(A | P2)", "--name", "us_bad_1"]
words     = ["input P2 is reserved", "internal net"]

[[case]]
label     = "keyword_as_input"
arguments = ["--expr", "!(A & AND)", "--name", "us_bad_1"]
words     = ["input AND is reserved", "Verilog keyword"]

[[case]]
label     = "kit_cell_name"
arguments = ["--expr", "!A", "--name", "sg13g2_inv_1"]
words     = ["cell name sg13g2_inv_1 is reserved", "kit library"]

[[case]]
label     = "kit_cell_name_upper_case"
arguments = ["--expr", "!A", "--name", "SG13G2_INV_1"]
words     = ["cell name 'SG13G2_INV_1'", "lower-case"]

[[case]]
label     = "keyword_cell_name"
arguments = ["--expr", "!(A & B)", "--name", "module"]
words     = ["cell name module is reserved", "Verilog keyword"]

[[case]]
label     = "keyword_cell_name_upper_case"
arguments = ["--expr", "!(A & B)", "--name", "MODULE"]
words     = ["cell name 'MODULE'", "lower-case"]

[[case]]
label     = "cell_name_not_an_identifier"
arguments = ["--expr", "!(A & B)", "--name", "us-nand2"]
words     = ["'us-nand2'", "starting with a letter"]

[[case]]
label     = "cell_name_with_a_leading_digit"
arguments = ["--expr", "!(A & B)", "--name", "2us_nand2"]
words     = ["'2us_nand2'", "starting with a letter"]

[[case]]
label     = "catalogue_name_other_expression"
arguments = ["--expr", "!(A & B)", "--name", "us_oa211oi_1"]
words     = ["us_oa211oi_1 is taken by the catalogue cell", "build us_oa211oi_1"]

[[case]]
label     = "catalogue_name_other_inputs"
arguments = ["--expr", "!(D | A & (B | C))", "--inputs", "D A B C", "--name", "us_oa211oi_1"]
words     = ["taken by the catalogue cell", "inputs A B C D"]

[[case]]
label     = "catalogue_name_other_drive"
arguments = ["--expr", "!(D | A & (B | C))", "--drive", "2", "--name", "us_oa211oi_1"]
words     = ["taken by the catalogue cell", "drive 1"]

[[case]]
label     = "catalogue_name_other_late"
arguments = ["--expr", "!(D | A & (B | C))", "--late", "A", "--name", "us_oa211oi_1"]
words     = ["taken by the catalogue cell"]

[[case]]
label     = "catalogue_name_in_other_case"
arguments = ["--expr", "!(D | A & (B | C))", "--name", "US_OA211OI_1"]
words     = ["cell name 'US_OA211OI_1'", "lower-case"]

[[case]]
label     = "inputs_empty"
arguments = ["--expr", "!(A & B)", "--inputs", "", "--name", "us_bad_1"]
words     = ["--inputs is empty"]

[[case]]
label     = "inputs_blank"
arguments = ["--expr", "!(A & B)", "--inputs", "  ", "--name", "us_bad_1"]
words     = ["--inputs is empty"]

[[case]]
label     = "inputs_repeated"
arguments = ["--expr", "!(A & B)", "--inputs", "A A B", "--name", "us_bad_1"]
words     = ["--inputs names A more than once"]

[[case]]
label     = "inputs_missing_one"
arguments = ["--expr", "!(A & B & C)", "--inputs", "A B", "--name", "us_bad_1"]
words     = ["--inputs A B differs", "A B C"]

[[case]]
label     = "inputs_extra"
arguments = ["--expr", "!(A & B)", "--inputs", "A B C", "--name", "us_bad_1"]
words     = ["--inputs A B C differs"]

[[case]]
label     = "late_empty"
arguments = ["--expr", "!(A & B)", "--late", "", "--name", "us_bad_1"]
words     = ["--late is empty"]

[[case]]
label     = "late_not_an_input"
arguments = ["--expr", "!(A & B)", "--late", "C", "--name", "us_bad_1"]
words     = ["--late C is not an input"]

[[case]]
label     = "drive_zero"
arguments = ["--expr", "!(A & B)", "--drive", "0", "--name", "us_bad_1"]
words     = ["--drive must be 1 to 4, got 0"]

[[case]]
label     = "drive_negative"
arguments = ["--expr", "!(A & B)", "--drive", "-1", "--name", "us_bad_1"]
words     = ["--drive must be 1 to 4, got -1"]

[[case]]
label     = "drive_five"
arguments = ["--expr", "!(A & B)", "--drive", "5", "--name", "us_bad_1"]
words     = ["--drive must be 1 to 4, got 5"]

[[case]]
label     = "rows_zero"
arguments = ["--expr", "!(A & B)", "--rows", "0", "--name", "us_bad_1"]
words     = ["--rows must be 1 or 2, got 0"]

[[case]]
label     = "rows_three"
arguments = ["--expr", "!(A & B)", "--rows", "3", "--name", "us_bad_1"]
words     = ["--rows must be 1 or 2, got 3"]

[[case]]
label     = "late_input_repeated"
arguments = ["--expr", "!(A & B | C & (A | B))", "--late", "A", "--name", "us_bad_1"]
words     = ["late input A appears 2 times"]

[[case]]
label     = "kit_device_cell_name"
arguments = ["--expr", "!(A & B)", "--name", "sg13_lv_nmos"]
words     = ["cell name sg13_lv_nmos is reserved", "device subcircuit"]

[[case]]
label     = "kit_resistor_cell_name"
arguments = ["--expr", "!(A & B)", "--name", "rhigh"]
words     = ["cell name rhigh is reserved", "device subcircuit"]

[[case]]
label     = "systemverilog_keyword_cell_name"
arguments = ["--expr", "!(A & B)", "--name", "logic"]
words     = ["cell name logic is reserved", "Verilog keyword"]

[[case]]
label     = "cell_name_with_a_path"
arguments = ["--expr", "!(A & B)", "--name", "../lef/us_oa211oi_1"]
words     = ["cell name '../lef/us_oa211oi_1'", "lower-case"]
