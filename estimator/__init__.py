# Read-failure estimator
