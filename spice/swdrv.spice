* break-before-make driver of one merged-capacitor bottom plate
.subckt swdrv hi lo gm gh gl vddd vssd
* inputs
xhb hi vssd vssd vddd vddd hb sky130_fd_sc_hd__inv_1
xlb lo vssd vssd vddd vddd lb sky130_fd_sc_hd__inv_1

* vcm switch on only once both reference switches are off
xgm hi lo gh gl vssd vssd vddd vddd gmi sky130_fd_sc_hd__nor4_1
xgmb gmi vssd vssd vddd vddd gm sky130_fd_sc_hd__buf_2

* reference switches on only once the vcm switch is off
xgh hb gm vssd vssd vddd vddd ghi sky130_fd_sc_hd__nor2_1
xghb ghi vssd vssd vddd vddd gh sky130_fd_sc_hd__buf_2
xgl lb gm vssd vssd vddd vddd gli sky130_fd_sc_hd__nor2_1
xglb gli vssd vssd vddd vddd gl sky130_fd_sc_hd__buf_2
.ends swdrv
