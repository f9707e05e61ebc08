glarcwire interposer route: victim and clock loss, pulse response and crosstalk
.include channel/interposer.sp

* Route without its pads. Every end sees 50 ohm, the transmitter ends through
* a source, so SDD21 = 2*(v(v_p_rx)-v(v_n_rx))/(v(svp)-v(svn)) exactly with a
* 100 ohm differential reference.
Xroute a_p_tx a_n_tx v_p_tx v_n_tx b_p_tx b_n_tx c_p_tx c_n_tx a_p_rx a_n_rx v_p_rx v_n_rx b_p_rx b_n_rx c_p_rx c_n_rx 0
+ interposer cpad=0

* sources, transmitter end
Vap sap 0 dc 0 ac 0
Van san 0 dc 0 ac 0
Vvp svp 0 dc 0 ac 0.5 pulse(0 0.5 20p 10p 10p 52.5p 4n)
Vvn svn 0 dc 0 ac 0.5 180 pulse(0 -0.5 20p 10p 10p 52.5p 4n)
Vbp sbp 0 dc 0 ac 0
Vbn sbn 0 dc 0 ac 0
Vcp scp 0 dc 0 ac 0
Vcn scn 0 dc 0 ac 0
Rap sap a_p_tx 50
Ran san a_n_tx 50
Rvp svp v_p_tx 50
Rvn svn v_n_tx 50
Rbp sbp b_p_tx 50
Rbn sbn b_n_tx 50
Rcp scp c_p_tx 50
Rcn scn c_n_tx 50

* terminations, receiver end
Rtap a_p_rx 0 50
Rtan a_n_rx 0 50
Rtvp v_p_rx 0 50
Rtvn v_n_rx 0 50
Rtbp b_p_rx 0 50
Rtbn b_n_rx 0 50
Rtcp c_p_rx 0 50
Rtcn c_n_rx 0 50

.control
set wr_singlescale
set wr_vecnames

* victim SDD21 on a 50 MHz grid
ac lin 4000 50meg 200g
wrdata channel_victim_ac.txt v(svp) v(svn) v(v_p_rx) v(v_n_rx)

* differential pulse, 1 UI wide, 10 ps edges
tran 0.5p 2n 0 0.5p
linearize v(svp) v(svn) v(v_p_rx) v(v_n_rx)
wrdata channel_pulse_tran.txt v(svp) v(svn) v(v_p_rx) v(v_n_rx)

* crosstalk from pair A
alter @vvp[acmag] = 0
alter @vvn[acmag] = 0
alter @vap[acmag] = 0.5
alter @van[acmag] = 0.5
alter @van[acphase] = 180
ac lin 800 50meg 40g
wrdata channel_xtalk_a_ac.txt v(sap) v(san) v(v_p_tx) v(v_n_tx) v(v_p_rx) v(v_n_rx)

* crosstalk from pair B
alter @vap[acmag] = 0
alter @van[acmag] = 0
alter @vbp[acmag] = 0.5
alter @vbn[acmag] = 0.5
alter @vbn[acphase] = 180
ac lin 800 50meg 40g
wrdata channel_xtalk_b_ac.txt v(sbp) v(sbn) v(v_p_tx) v(v_n_tx) v(v_p_rx) v(v_n_rx)
wrdata channel_clock_xtalk_b_ac.txt v(sbp) v(sbn) v(c_p_tx) v(c_n_tx) v(c_p_rx) v(c_n_rx)

* clock pair SDD21
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0
alter @vcp[acmag] = 0.5
alter @vcn[acmag] = 0.5
alter @vcn[acphase] = 180
ac lin 800 50meg 40g
wrdata channel_clock_ac.txt v(scp) v(scn) v(c_p_rx) v(c_n_rx)
.endc
.end
