"""Measurements on ngspice records for the Nanchop benches."""
