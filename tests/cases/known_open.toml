# Spec rows known to fail today, each with the issue that owns the fix. `make test` prints them as
# KNOWN OPEN on every run and fails on any other failing row; a listed row that passes is reported
# so that it is taken off this list. Nothing here changes a limit or hides a figure: the check table
# and the datasheet show these rows as FAIL.
