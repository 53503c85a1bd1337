# ixolap package
