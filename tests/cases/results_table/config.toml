# written for the tests of results_table.py
[[spec]]
name   = "eye_height"
figure = "lane.eye_height_mv"
min    = 20
unit   = "mV"
about  = "Smallest far-end eye height"

[[spec]]
name   = "bringup"
figure = "model.bringup_word_clocks"
max    = 4096
about  = "Bring-up time"

[[spec]]
name   = "route_drc"
figure = "flow.route_violations"
max    = 0
about  = "Routing violations"
