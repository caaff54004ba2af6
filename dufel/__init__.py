"""Production and bench code of the dufel-servo receive channel."""
