* break-before-make driver of one merged-capacitor bottom plate
.subckt swdrv hi lo gm gh gl vddd vssd
* inputs
xhb hi vssd vssd vddd vddd hb sky130_fd_sc_hd__inv_1
xlb lo vssd vssd vddd vddd lb sky130_fd_sc_hd__inv_1

* vcm switch on only once both reference switches are off
* unbuffered: the largest load is an 8 um and a 6 um switch gate, about 30 fF
xgm hi lo gh gl vssd vssd vddd vddd gm sky130_fd_sc_hd__nor4_1

* reference switches on only once the vcm switch is off
xgh hb gm vssd vssd vddd vddd gh sky130_fd_sc_hd__nor2_1
xgl lb gm vssd vssd vddd vddd gl sky130_fd_sc_hd__nor2_1
.ends swdrv
