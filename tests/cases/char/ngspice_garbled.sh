#!/bin/sh
# stands in for ngspice: prints a leakage record with a garbled number
echo "ixtrak leakage 0 1.2e-9x"
echo "ixtrak leakage 1 1.3e-9"
exit 0
