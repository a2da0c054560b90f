* neither IN nor OUT
C0 RF_IN RF_OUT 3f
C1 RF_IN VSS 40f
