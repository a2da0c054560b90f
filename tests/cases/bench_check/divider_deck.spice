* divider bench holding an inline lna of two resistors
xlna in out 0 lna
Vin in 0 dc 1

.subckt lna IN OUT VSS
R1 IN OUT 1k
R2 OUT VSS 1k
.ends

.subckt spare A B
R1 A B 1k
.ends

.control
op
echo "vout = $&v(out)"
.endc
.end
