# Spec rows known to fail today, each with the issue that owns the fix. `make test` prints them as
# KNOWN OPEN on every run and fails on any other failing row; a listed row that passes is reported
# so that it is taken off this list. Nothing here changes a limit or hides a figure: the check table
# and the datasheet show these rows as FAIL.


[[open]]
block = "sca"
figure = "notch_step_mhz"
corner = "tt"
view = "schematic"
issue = 5
why = "the 4+4-bit segmented zero lattice keeps gaps of 2-3 MHz (segment boundaries) where >= 35 dB needs a zero every 1.4 MHz; 77 of 84 channels reach 35 dB at tt (docs/trim-table.md); needs a 5th fine bit"

[[open]]
block = "sca"
figure = "notch_step_mhz"
corner = "ss_85_lo"
view = "schematic"
issue = 5
why = "as at tt (largest gap in the band 2.4 MHz)"

[[open]]
block = "sca"
figure = "notch_step_mhz"
corner = "ff_m40_hi"
view = "schematic"
issue = 5
why = "as at tt (largest gap in the band 2.8 MHz)"
