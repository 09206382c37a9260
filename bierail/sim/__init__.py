# Simulator runs and netlists
