kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "xx_27"
process = "xx"
vdd = 1.2
temp = 27
