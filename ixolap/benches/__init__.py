# Specification benches that signoff runs
