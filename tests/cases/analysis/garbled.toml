# inputs with a broken table header
kit = "sky130A"
[source
frequency = 200e6
