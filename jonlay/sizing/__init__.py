"""Device sizing from simulated characteristics of the kit."""
