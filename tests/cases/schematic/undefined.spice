bench naming a subcircuit that nothing defines
xlna in vbias out iref vdda vddb 0 lna
.end
