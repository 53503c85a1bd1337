# ixolap cell characterisation
