* divider bench without an inline lna
xlna in out 0 lna
Vin in 0 dc 1

.subckt spare A B
R1 A B 1k
.ends

.control
op
echo "vout = $&v(out)"
.endc
.end
