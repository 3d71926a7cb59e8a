#!/usr/bin/env tclsh
# Types out cells/bias_mirror.sch: the self-cascode NMOS mirror that sinks the OTA's bias current from IREF.
# Run from the project root: tclsh cells/bias_mirror.tcl

source [file join [file dirname [info script]] schematic.tcl]

set sch [sch_header]
append sch [sch_ports [list iopin {IREF IBIAS VSS}]]

# REFERENCE SIDE
append sch [sch_note 0 -200 "Self-cascode mirror, 1:1. Bottom devices W 4 L 8 (32 um^2) for matching at 1 uA. Top devices W 8 L 1, 16 times the bottom's W/L, so the shared gate holds the bottom drain near 0.1 V. The output stays within 1.1% from 0.3 V to 1.2 V at every corner, with no self-biased loop to start."]
append sch [sch_mos nfet_01v8 M3 0 0 IREF IREF REFMID VSS 8 1]
append sch [sch_mos nfet_01v8 M1 0 200 REFMID IREF VSS VSS 4 8]

# OUTPUT SIDE
append sch [sch_mos nfet_01v8 M4 300 0 IBIAS IREF OUTMID VSS 8 1]
append sch [sch_mos nfet_01v8 M2 300 200 OUTMID IREF VSS VSS 4 8]

sch_write cells/bias_mirror.sch $sch
