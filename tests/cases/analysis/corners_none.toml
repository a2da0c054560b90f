# a limits file without corners
kind = "analog"

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 18
