* PHOTODIODE
* junction capacitance and dark current of 1 fA at 27 C, doubling every 8 C
.subckt photodiode PH VSS
CPD PH VSS 10f
BDARK PH VSS I = 1f*pow(2, (temper - 27)/8)
.ends photodiode
