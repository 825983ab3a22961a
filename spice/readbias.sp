* Shared read bias and timing: one for the macro, one for each row copy of the slice decks.
* The sink gate SBN is a replica line at the read code, driven for the whole of sensing;
* its driver's divider current comes from the row drivers' bias PB (wlbias).

.subckt readbias SENSE_EN SAE WRITE_EN TRIM0 TRIM1 TRIM2 LOFF BST PRE PREB SAED SBP SBN PB VDD VDDA VSS
xctl SENSE_EN SAE WRITE_EN LOFF BST PRE PREB SAED VDD VSS rdctl
xdrv VDD VDD SENSE_EN TRIM0 TRIM1 TRIM2 SBN PB VDD VSS refdrv
xbias SBN SBP SENSE_EN BST VDDA VSS rdbias
.ends readbias
