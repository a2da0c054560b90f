* no_device : wires only
.subckt no_device TOP C0 C1 DUM
C0 TOP C0 34.6e-15
.ends no_device
