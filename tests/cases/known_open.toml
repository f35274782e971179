# Spec rows known to fail today, each with the issue that owns the fix. `make test` prints them as
# KNOWN OPEN on every run and fails on any other failing row; a listed row that passes is reported
# so that it is taken off this list. Nothing here changes a limit or hides a figure: the check table
# and the datasheet show these rows as FAIL.


[[open]]
block = "lna"
figure = "image_rejection_db"
corner = "ss_85_lo"
view = "schematic"
issue = 5
why = "4.8 dB at 2400 MHz: its image (2180 MHz) needs a tail DAC code > 63 at ss_85_lo (same cause as sca notch_tuning_range_mhz); 38.4 dB at the other two channels"
