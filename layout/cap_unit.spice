* lone cap_cmim unit of the drawn core, for its extraction
.subckt cap_unit top VSS
XC top VSS cap_cmim w=12.8e-6 l=12.8e-6 m=1
.ends
