# Spec rows known to fail today, each with the issue that owns the fix. `make test` prints them as
# KNOWN OPEN on every run and fails on any other failing row; a listed row that passes is reported
# so that it is taken off this list. Nothing here changes a limit or hides a figure: the check table
# and the datasheet show these rows as FAIL.

[[open]]
block = "lna"
figure = "nf_db"
corner = "ss_85_lo"
view = "schematic"
issue = 10
why = "4.10 dB (limit 4.0) since the tile's extracted pad-net metal (365/363 fF, was 31 fF) entered the board model; re-centred match (Lg 5.6 nH + 1.2 pF shunt, 4.7 nH output shunt, 6 ground wires) trades NF against stability: Cd 21 um gives NF 3.84 but ff_m40_hi mu 0.85, Cd 22 um mu 1.07 and NF 4.10 (docs/lna.md, re-centring)"
