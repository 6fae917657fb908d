* PG receiver

.subckt kindle_pgrx PG VDD_TEST VSS PG_LV

* Input inverter
* PG reaches only these gates, so an unpowered VDD_TEST draws nothing from PG
* and PG cannot back-power VDD_TEST. Long channels limit the crowbar current
* from VDD_TEST while PG slews through the threshold.
xpin x PG VDD_TEST VDD_TEST sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnin x PG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Restoring stage
xpout PG_LV x VDD_TEST VDD_TEST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnout PG_LV x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58


.ends kindle_pgrx
