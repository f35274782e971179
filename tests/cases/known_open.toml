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
why = "with the reworked DAC (0028860) the 2180 MHz zero is reachable (tail code 47) but 2400 MHz trims to 33.4 dB (36.6 / 37.4 dB at 2441.75 / 2483.5 MHz, issue-5 session 10:49 UTC); the sca rows at ss_85_lo pass (step 1.12 MHz): not yet analysed (tail step vs zero offset at the trim)"
