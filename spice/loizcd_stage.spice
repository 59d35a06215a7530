* ------------------------------------------------------------------------------
* loizcd_stage.spice  PFM power stage with adaptive ZCD
* ------------------------------------------------------------------------------

.subckt loizcd_stage VBAT PGND VX VOUT VDD18 VSS VREF IBIAS
+ SET IPK ZC VXN VXH CLK
+ HS_ON LS_ON AZCD_EN IPK_EN VXNEG_EN DAMP_EN OSC_EN CODE0 CODE1 CODE2 CODE3

* ------------------------------------------------------------------------------
* Power switches and drivers
* ------------------------------------------------------------------------------

xhs      VX HSG VBAT                                   loizcd_hs
xls      VX LSG PGND                                   loizcd_ls
xdrv     hs_on_core ls_on_core HSG LSG VDD18 VBAT VSS PGND loizcd_drv
xdamp    VX VOUT damp_en_core VBAT VDD18 VSS PGND      loizcd_damp
xdecap   VDD18 VSS                                      loizcd_decap

* ------------------------------------------------------------------------------
* Detectors and comparators
* ------------------------------------------------------------------------------

xcore    VX LSG PGND azcd_en_core vxneg_en_core
+        code0_core code1_core code2_core code3_core
+        zc_core vxn_core vxh_core ib_azcd ib_vxneg VDD18 VSS  loizcd_core
xipk     VX HSG VBAT ipk_en_core ipk_core ib_ipk VDD18 VSS PGND loizcd_ipk
xset     VOUT VREF set_core ib_set VDD18 VSS            loizcd_set
xbias    IBIAS vxneg_en_core ipk_en_core osc_run ib_set ib_azcd ib_vxneg ib_ipk
+        ib_osc VDD18 VSS                               loizcd_bias

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------

xosc     osc_en_core CLK ib_osc osc_run VDD18 VSS       loizcd_osc

* ------------------------------------------------------------------------------
* Interface cells to the sequencer
* ------------------------------------------------------------------------------

* The core's thick ZC stage kicked zc_core 70 mV past VDD18 when it fell,
* through its gate-drain capacitance. About 27 fF more holds the buffer's
* thin input under 1.95 V and costs about 80 ps on the rising edge.
xfilt_zc     zc_core VSS  sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

xbuf_set     set_core      VSS VSS VDD18 VDD18 SET           sky130_fd_sc_hd__buf_1
xbuf_ipk     ipk_core      VSS VSS VDD18 VDD18 IPK           sky130_fd_sc_hd__buf_1
xbuf_zc      zc_core       VSS VSS VDD18 VDD18 ZC            sky130_fd_sc_hd__buf_1
xbuf_vxn     vxn_core      VSS VSS VDD18 VDD18 VXN           sky130_fd_sc_hd__buf_1
xbuf_vxh     vxh_core      VSS VSS VDD18 VDD18 VXH           sky130_fd_sc_hd__buf_1

xbuf_hs      HS_ON         VSS VSS VDD18 VDD18 hs_on_core    sky130_fd_sc_hd__buf_2
xbuf_ls      LS_ON         VSS VSS VDD18 VDD18 ls_on_core    sky130_fd_sc_hd__buf_2
xbuf_azcd    AZCD_EN       VSS VSS VDD18 VDD18 azcd_en_core  sky130_fd_sc_hd__buf_2
xbuf_ipken   IPK_EN        VSS VSS VDD18 VDD18 ipk_en_core   sky130_fd_sc_hd__buf_2
xbuf_vxneg   VXNEG_EN      VSS VSS VDD18 VDD18 vxneg_en_core sky130_fd_sc_hd__buf_2
xbuf_damp    DAMP_EN       VSS VSS VDD18 VDD18 damp_en_core  sky130_fd_sc_hd__buf_2
xbuf_osc     OSC_EN        VSS VSS VDD18 VDD18 osc_en_core   sky130_fd_sc_hd__buf_2
xbuf_code0   CODE0         VSS VSS VDD18 VDD18 code0_core    sky130_fd_sc_hd__buf_2
xbuf_code1   CODE1         VSS VSS VDD18 VDD18 code1_core    sky130_fd_sc_hd__buf_2
xbuf_code2   CODE2         VSS VSS VDD18 VDD18 code2_core    sky130_fd_sc_hd__buf_2
xbuf_code3   CODE3         VSS VSS VDD18 VDD18 code3_core    sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* These stand for routing until the blocks are drawn, and are removed from a
* block once its extracted netlist is simulated.
cwire_vx       VX             PGND 1p
cwire_hsg      HSG            PGND 0.5p
cwire_lsg      LSG            PGND 0.5p
cwire_set      set_core       VSS  20f
cwire_ipk      ipk_core       VSS  20f
cwire_hs_on    hs_on_core     VSS  20f
cwire_ls_on    ls_on_core     VSS  20f
cwire_ipk_en   ipk_en_core    VSS  20f
cwire_damp_en  damp_en_core   VSS  20f
cwire_ib_ipk   ib_ipk         VSS  20f
cwire_ib_set   ib_set         VSS  20f
cwire_osc_en   osc_en_core    VSS  20f
cwire_osc_run  osc_run        VSS  20f
cwire_ib_osc   ib_osc         VSS  20f

.ends loizcd_stage
