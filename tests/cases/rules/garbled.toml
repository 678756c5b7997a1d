# Rule table cut off inside a group header
[source]
kit = "ihp-sg13g2"
grid = 0.005

[rules.M1
a = 0.16
b = 0.18
