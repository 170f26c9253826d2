"""Post-processing of the LNA testbench results written by ngspice."""
