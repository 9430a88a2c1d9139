* ----------------------------------------------------------------------------
* control.spice  input registers and access timing on VDDP
* ----------------------------------------------------------------------------

.subckt control CLK_H WE_H A4_H A3_H A2_H A1_H A0_H
+ DIN7_H DIN6_H DIN5_H DIN4_H DIN3_H DIN2_H DIN1_H DIN0_H
+ WM7_H WM6_H WM5_H WM4_H WM3_H WM2_H WM1_H WM0_H
+ PCH_HOLD ISO A4Q A3Q A2Q A1Q WLEN PCHB RSELB0 RSELB1 SAE
+ D7 D6 D5 D4 D3 D2 D1 D0 WEN7 WEN6 WEN5 WEN4 WEN3 WEN2 WEN1 WEN0 VDDP VSS

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------

* ck feeds 22 registers
xckbuf   CLK_H VSS VSS VDDP VDDP ck sky130_fd_sc_hd__clkbuf_4

* ck_d lags ck by about 1.5 ns, so the address is settled before WLEN rises
xckdly1  ck    VSS VSS VDDP VDDP ck_d1 sky130_fd_sc_hd__dlygate4sd3_1
xckdly2  ck_d1 VSS VSS VDDP VDDP ck_d  sky130_fd_sc_hd__dlygate4sd3_1

* ----------------------------------------------------------------------------
* Registers
* ----------------------------------------------------------------------------

xra4  ck A4_H   VSS VSS VDDP VDDP A4Q  sky130_fd_sc_hd__dfxtp_1
xra3  ck A3_H   VSS VSS VDDP VDDP A3Q  sky130_fd_sc_hd__dfxtp_1
xra2  ck A2_H   VSS VSS VDDP VDDP A2Q  sky130_fd_sc_hd__dfxtp_1
xra1  ck A1_H   VSS VSS VDDP VDDP A1Q  sky130_fd_sc_hd__dfxtp_1
xra0  ck A0_H   VSS VSS VDDP VDDP a0q  sky130_fd_sc_hd__dfxtp_1
xrwe  ck WE_H   VSS VSS VDDP VDDP weq  sky130_fd_sc_hd__dfxtp_1
xrd7  ck DIN7_H VSS VSS VDDP VDDP D7   sky130_fd_sc_hd__dfxtp_1
xrd6  ck DIN6_H VSS VSS VDDP VDDP D6   sky130_fd_sc_hd__dfxtp_1
xrd5  ck DIN5_H VSS VSS VDDP VDDP D5   sky130_fd_sc_hd__dfxtp_1
xrd4  ck DIN4_H VSS VSS VDDP VDDP D4   sky130_fd_sc_hd__dfxtp_1
xrd3  ck DIN3_H VSS VSS VDDP VDDP D3   sky130_fd_sc_hd__dfxtp_1
xrd2  ck DIN2_H VSS VSS VDDP VDDP D2   sky130_fd_sc_hd__dfxtp_1
xrd1  ck DIN1_H VSS VSS VDDP VDDP D1   sky130_fd_sc_hd__dfxtp_1
xrd0  ck DIN0_H VSS VSS VDDP VDDP D0   sky130_fd_sc_hd__dfxtp_1
xrm7  ck WM7_H  VSS VSS VDDP VDDP mq7  sky130_fd_sc_hd__dfxtp_1
xrm6  ck WM6_H  VSS VSS VDDP VDDP mq6  sky130_fd_sc_hd__dfxtp_1
xrm5  ck WM5_H  VSS VSS VDDP VDDP mq5  sky130_fd_sc_hd__dfxtp_1
xrm4  ck WM4_H  VSS VSS VDDP VDDP mq4  sky130_fd_sc_hd__dfxtp_1
xrm3  ck WM3_H  VSS VSS VDDP VDDP mq3  sky130_fd_sc_hd__dfxtp_1
xrm2  ck WM2_H  VSS VSS VDDP VDDP mq2  sky130_fd_sc_hd__dfxtp_1
xrm1  ck WM1_H  VSS VSS VDDP VDDP mq1  sky130_fd_sc_hd__dfxtp_1
xrm0  ck WM0_H  VSS VSS VDDP VDDP mq0  sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------------
* Wordline enable and precharge
* ----------------------------------------------------------------------------

xhold    PCH_HOLD ISO VSS VSS VDDP VDDP run sky130_fd_sc_hd__nor2_1

* WLEN rises after ck_d and falls with ck
xwlen    ck ck_d run VSS VSS VDDP VDDP WLEN sky130_fd_sc_hd__and3_4

* precharge ends at ck and restarts only after ck_d falls, behind WLEN
xpchor   ck ck_d VSS VSS VDDP VDDP pch_off sky130_fd_sc_hd__or2_1
xpchb    pch_off run VSS VSS VDDP VDDP PCHB sky130_fd_sc_hd__and2_4

* ----------------------------------------------------------------------------
* Column selects and write enables
* ----------------------------------------------------------------------------

xrsel0   a0q VSS VSS VDDP VDDP RSELB0 sky130_fd_sc_hd__buf_2
xrsel1   a0q VSS VSS VDDP VDDP RSELB1 sky130_fd_sc_hd__inv_2

xwen7    WLEN weq mq7 VSS VSS VDDP VDDP WEN7 sky130_fd_sc_hd__and3_1
xwen6    WLEN weq mq6 VSS VSS VDDP VDDP WEN6 sky130_fd_sc_hd__and3_1
xwen5    WLEN weq mq5 VSS VSS VDDP VDDP WEN5 sky130_fd_sc_hd__and3_1
xwen4    WLEN weq mq4 VSS VSS VDDP VDDP WEN4 sky130_fd_sc_hd__and3_1
xwen3    WLEN weq mq3 VSS VSS VDDP VDDP WEN3 sky130_fd_sc_hd__and3_1
xwen2    WLEN weq mq2 VSS VSS VDDP VDDP WEN2 sky130_fd_sc_hd__and3_1
xwen1    WLEN weq mq1 VSS VSS VDDP VDDP WEN1 sky130_fd_sc_hd__and3_1
xwen0    WLEN weq mq0 VSS VSS VDDP VDDP WEN0 sky130_fd_sc_hd__and3_1

* ----------------------------------------------------------------------------
* Sense enable
* ----------------------------------------------------------------------------

* SAE fires in read cycles only, so the output latch holds through writes
xdly     WLEN sae_d VDDP VSS delay_chain
xsae     weq sae_d VSS VSS VDDP VDDP SAE sky130_fd_sc_hd__and2b_2

.ends control
