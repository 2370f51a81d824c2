"""NLDM characterisation with ngspice: tasks (arc x edge x transition x load) in a process pool."""
