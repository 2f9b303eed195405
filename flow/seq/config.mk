# aitpass_seq through the stock ORFS flow for ihp-sg13g2 (scripts/seq_flow.sh
# sets SEQ_ROOT, the project's root)
export DESIGN_NAME = aitpass_seq
export DESIGN_NICKNAME = aitpass_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/aitpass_seq.sv
export SDC_FILE = $(SEQ_ROOT)/flow/seq/aitpass_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# timed and repaired at both corners; the platform gives SLOW_LIB_FILES
# (1.08 V, 125 C) and FAST_LIB_FILES (1.32 V, -40 C)
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the kit's power ring wants a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.4
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# report_checks -from never ends where an input gates the clock (EN)
export SKIP_REPORT_METRICS = 1
