include = "tests/cases/datasheet_lane.toml"

[[spec]]
name = "eye_depth"
figure = "lane.eye_depth_mv"
min = 100
unit = "mV"
about = "a row that the generator has no source for"
