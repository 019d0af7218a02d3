* Dapwing LNA: the drawn core and its five off-chip coils
.include spice/lna_coil.spice
.include spice/lna_core.spice

* GND is the board ground. Ls returns there on its own path, because sharing the VSS connection
* with the output current closes a loop through the input and the amplifier oscillates.
.subckt dapwing_lna RFIN RFOUT EN HG IREF VDD VSS GND
xlg RFIN G1 lna_coil l=5.9n
xls S1 GND lna_coil l=0.95n
xl1 D1 VDD lna_coil l=7.0n
xl2 D2 VDD lna_coil l=4.0n
xl3 D3 VDD lna_coil l=8.3n
xcore G1 S1 D1 D2 D3 RFOUT EN HG IREF VDD VSS lna_core
.ends dapwing_lna
