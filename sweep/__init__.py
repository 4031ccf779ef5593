# Sweeps run outside CI
