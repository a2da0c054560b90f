# ==============================================================================
# constants.py : physical constants of the analysis
# ==============================================================================

BOLTZMANN = 1.380649e-23      # J/K
ELECTRON  = 1.602176634e-19   # C, elementary charge
KELVIN    = 273.15            # K at 0 C
T0        = 290.0             # K, noise reference temperature
EPSILON_0 = 8.8541878128e-12  # F/m
