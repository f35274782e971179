# Spec rows known to fail today, each with the issue that owns the fix. `make test` prints them as
# KNOWN OPEN on every run and fails on any other failing row; a listed row that passes is reported
# so that it is taken off this list. Nothing here changes a limit or hides a figure: the check table
# and the datasheet show these rows as FAIL.

# The notch lattice itself closes at the three short corners (docs/sca.md: largest gap 1.04 / 0.98 MHz at tt /
# ff_m40_hi with the real DAC, 1.10 MHz at ss_85_lo with the ideal stand-in tail). Since the real tail DAC +
# replica loop replaced the stand-in (f53dab7), the zeros below 2193 MHz at ss_85_lo need DAC codes > 63.
[[open]]
block = "sca"
figure = "notch_tuning_range_mhz"
corner = "ss_85_lo"
view = "schematic"
issue = 5
why = "real tail DAC tops out at ss_85_lo: zeros below 2193 MHz need tail codes > 63 (t0 60 at 2204 MHz, 71 at 2172 MHz), margin -13.1 MHz; the DAC's current per code falls where the notch needs more negative-Gm (docs/sca.md, 'Open')"

[[open]]
block = "sca"
figure = "notch_step_mhz"
corner = "ss_85_lo"
view = "schematic"
issue = 5
why = "not reported while the reachable range misses the image band (notch_tuning_range_mhz at ss_85_lo, same cause: tail DAC reach); with the stand-in tail the gap was 1.10 MHz"

[[open]]
block = "lna"
figure = "image_rejection_db"
corner = "ss_85_lo"
view = "schematic"
issue = 5
why = "4.8 dB at 2400 MHz: its image (2180 MHz) needs a tail DAC code > 63 at ss_85_lo (same cause as sca notch_tuning_range_mhz); 38.4 dB at the other two channels"
