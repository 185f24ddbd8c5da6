* the four blocks as the Verilog-A modules of model/, under the schematics' names and ports, so that
* spice/addit.spice with this file is the macro's model with the same inductors, traps and wire loads
* the .model cards addit_input_fit, addit_core_fit, addit_detector_fit and addit_output_fit come from
* the model testbench's fit of the same corner
* the nets that testbenches probe inside the schematics are kept through 1 kohm to their nearest
* model equivalents, so their figures read DC bias only (the core bases) or nothing (the tails)

.subckt addit_input VDD VSS INP INN D1P D1N IBIN ENB
ninput VDD VSS INP INN D1P D1N IBIN ENB addit_input_fit
rtail TAIL VSS 1k
rsink SINKE1 VSS 1k
rmirror MIRROR VSS 1k
.ends addit_input

.subckt addit_core VDD VSS D1P D1N VB1 VB2 C3P C3N TAIL TAILB IBC ENB
ncore VDD VSS D1P D1N VB1 VB2 C3P C3N TAIL TAILB IBC ENB addit_core_fit
rb1 b1 VB2 1k
rb2 b2 VB2 1k
rb3 b3 VB1 1k
rb4 b4 VB1 1k
.ends addit_core

.subckt addit_detector VDD VSS D1P D1N IREF EN ENB VB1 VB2 IBIN IBC IBO
ndetector VDD VSS D1P D1N IREF EN ENB VB1 VB2 IBIN IBC IBO addit_detector_fit
.ends addit_detector

.subckt addit_output VDD VSS C3P C3N OUTP OUTN BP BN IBO ENB
noutput VDD VSS C3P C3N OUTP OUTN BP BN IBO ENB addit_output_fit
rtail TAIL VSS 1k
.ends addit_output
