# RECONSTRUCTED by the issue-5 session (07:41 UTC): the original untracked file was deleted by mistake.
# Behaviour reconstructed from build/rtl/impl logs ("Restrict pins [clk idac[0] ...] to region
# 0.00u-100.00u at the RIGHT edge"): every pin on the east edge. The owner should check it.
set_io_pin_constraint -region right:* -pin_names [get_ports *]
