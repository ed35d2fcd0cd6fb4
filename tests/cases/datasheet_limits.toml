# Limits of the datasheet table's test configuration
[[spec]]
name = "feed"
about = "Feed current"
figure = "feed.feed_ua"
min = 50
max = 150
unit = "uA"

[[spec]]
name = "step"
about = "DAC step error"
figure = "dac.step_error_lsb"
max = 0.5
unit = "LSB"
