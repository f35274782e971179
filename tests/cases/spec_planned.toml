# A row whose bench is not written yet (planned): reported by name, not gated (tests/test_foundation.py).
[[row]]
name = "future_figure"
block = "sca"
unit = "MHz"
kind = "min"
m1_limit = 10.0
added = true
definition = "a figure a later issue will measure"
bench = "design/sca/tb/future.spice"
corners = "short"
views = ["schematic"]
planned = "issue 99"
