# A project row with both limits, for tests/test_results.py.
[[spec]]
name = "c2_total"
figure = "pfdcp.c2_total_pf"
min = 1.2
max = 2.2
unit = "pF"
about = "C2 in total with the varactors' |load| on vctrl"
at = {temp = [-40, 125]}
