#!/bin/sh
# Stands in for an ngspice run that works for a moment and finishes: prints, spends CPU, exits 0.
echo "run of $0"
i=0
while [ $i -lt 200000 ]; do i=$((i + 1)); done
echo "Note: Simulation executed from .control section"
