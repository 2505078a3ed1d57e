#!/bin/sh
# stands in for ngspice: runs and measures nothing
exit 0
