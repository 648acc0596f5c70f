"""gm/ID sizing and batch ngspice for SKY130 low-threshold devices at 1.2 V."""
