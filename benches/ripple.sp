martemp output ripple: settled output into the sampling load, recorded for the ripple measurement
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../spice/cells.spice
.include ../spice/martemp.spice
.include adc_load.spice

.param vdd=3.3 vddd=1.2 speed=1
.include tran_fixture.spice

.include tran_nodeset.spice

* forced first points
* Every transient's first point is solved with the loop's slow nodes held by .ic, and dynamic gmin
* stepping solves it where the direct Newton iteration fails. The amplifier's Miller node (xamp.no)
* is among them: with PG held and no offset at its inputs, the Miller capacitor took a wrong charge
* and VOUT moved 0.39 V over the record. The slave latch of the divider is held as well, so that the
* first point is always in the intended phase.
.param ic_vb={vaguess} ic_vam={vaguess} ic_pg={supply-1.13} ic_no=0.9 ic_vf={vguess} ic_vout={vguess}
.param ic_slave={vdd}
.ic v(xdut.xcore.xanalog.vb)={ic_vb} v(xdut.xcore.xanalog.vam)={ic_vam} v(xdut.pg)={ic_pg}
.ic v(xdut.xcore.xanalog.xamp.no)={ic_no} v(xdut.xcore.xanalog.vf)={ic_vf} v(vout)={ic_vout}
.ic v(xdut.xcore.xclk.slave_out)={ic_slave} v(xdut.xcore.xclk.data)={vdd-ic_slave}

* record
* Four whole chopper periods after about three time constants of the loop and the filter. The
* measurement's trend line removes what remains of their settling.
.param ten=0
.param tfrom={tclk0 + (speed ? 8u : 50u)}
.param tstop={tfrom + 4 * tchop}
.csparam tfrom={tfrom}
.csparam tstop={tstop}
.csparam supply={vdd}
.csparam first_edge={tclk0}

* held-phase settling, past the ringing of the held loop
.param settle={speed ? 300u : 1m}
.csparam settle={settle}
.csparam settle_step={settle / 300}

.control
alterparam tg = $temp
let clock_period = tchop / 2
set clock_half = "$&clock_period"
set clock_start = "$&first_edge"
save v(vout) v(xdut.pg) v(xdut.xcore.xanalog.vb) v(xdut.xcore.xanalog.vam) v(xdut.xcore.xanalog.xamp.no)
save v(xdut.xcore.xanalog.vf) v(xdut.xcore.p1) v(xdut.xcore.xclk.slave_out)

* first held phase
* The direct Newton iteration has no solution for some samples, and ngspice's transient from its
* last iterate either stopped or kept a ringing state, depending on the step. The loop therefore
* settles in a transient of its own from the guesses, with CLK held low. reset clears the flags
* of optran, so they follow every reset.
alterparam tclk0 = 1
reset
optran 0 1 1 $&settle_step $&settle 0
tran $&settle_step $&settle
let final = length(v(vout)) - 1
let node = v(xdut.xcore.xanalog.vb)[$&final]
set vb_first = "$&node"
let node = v(xdut.xcore.xanalog.vam)[$&final]
set vam_first = "$&node"
let node = v(xdut.pg)[$&final]
set pg_first = "$&node"
let node = v(xdut.xcore.xanalog.xamp.no)[$&final]
set no_first = "$&node"
let node = v(xdut.xcore.xanalog.vf)[$&final]
set vf_first = "$&node"
let node = v(vout)[$&final]
set vout_first = "$&node"
let node = v(xdut.xcore.p1)[$&final]
set p1_first = "$&node"
let node = v(xdut.xcore.xclk.slave_out)[$&final]
set slave_first = "$&node"

* second held phase
* one CLK rising edge moves the divider to the other phase, then CLK stays high
alterparam tclk0 = $clock_start
alterparam tclk = 1
alterparam ic_vb = $vb_first
alterparam ic_vam = $vam_first
alterparam ic_pg = $pg_first
alterparam ic_no = $no_first
alterparam ic_vf = $vf_first
alterparam ic_vout = $vout_first
alterparam ic_slave = $slave_first
reset
optran 0 1 1 $&settle_step $&settle 0
tran $&settle_step $&settle
let final = length(v(vout)) - 1
let node = v(xdut.xcore.xanalog.vb)[$&final]
set vb_second = "$&node"
let node = v(xdut.xcore.xanalog.vam)[$&final]
set vam_second = "$&node"
let node = v(xdut.pg)[$&final]
set pg_second = "$&node"
let node = v(xdut.xcore.xanalog.xamp.no)[$&final]
set no_second = "$&node"
let node = v(xdut.xcore.xanalog.vf)[$&final]
set vf_second = "$&node"
let node = v(vout)[$&final]
set vout_second = "$&node"
let node = v(xdut.xcore.p1)[$&final]
set p1_second = "$&node"

* The frozen offset cancels in the mean of VB - VAM over the two phases, so a mean beyond 20 uV
* means that one of the two states is not the held loop's equilibrium.
let first_offset_uv = 1e6 * ($vb_first - $vam_first)
let second_offset_uv = 1e6 * ($vb_second - $vam_second)
let held_offset_uv = (first_offset_uv + second_offset_uv) / 2
let phase_swing = abs($p1_first - $p1_second)
let half = supply / 2
print first_offset_uv second_offset_uv held_offset_uv phase_swing
if phase_swing < half
  echo "error: both operating points hold the chopper in the same phase"
else
  if abs(held_offset_uv) > 20
    echo "error: the held phases are off the loop's equilibrium, mean VB - VAM $&held_offset_uv uV"
  else
    * chopped transient
    let node = ($vb_first + $vb_second) / 2
    alterparam ic_vb = $&node
    let node = ($vam_first + $vam_second) / 2
    alterparam ic_vam = $&node
    let node = ($pg_first + $pg_second) / 2
    alterparam ic_pg = $&node
    let node = ($no_first + $no_second) / 2
    alterparam ic_no = $&node
    let node = ($vf_first + $vf_second) / 2
    alterparam ic_vf = $&node
    let node = ($vout_first + $vout_second) / 2
    alterparam ic_vout = $&node
    alterparam tclk = $clock_half
    reset
    optran 0 1 1 $&settle_step $&settle 0
    tran $&tstep $&tstop
    echo "$&tfrom" > ripple_start.txt
    echo "$&tchop" > chop_period.txt

    * A first point that gmin stepping cannot solve falls through to ngspice's own transient,
    * which does not keep the .ic nodes.
    let start_pg = abs(v(xdut.pg)[0] - ($pg_first + $pg_second) / 2)
    let start_vout = abs(v(vout)[0] - ($vout_first + $vout_second) / 2)
    let start_error_uv = 1e6 * max(start_pg, start_vout)

    * settling over the record
    * The chopped loop still moves from the two-phase average towards its own residual, up to a
    * few mV at VOUT. Of an exponential drift over the record the trend line leaves at most 2.5 %
    * in the figure, so 1 mV keeps that under 1 % of the ripple limit.
    let early = tfrom + tchop
    let last = tstop - tchop
    let offset = v(xdut.xcore.xanalog.vb) - v(xdut.xcore.xanalog.vam)
    meas tran vout_early avg v(vout) from=$&tfrom to=$&early
    meas tran vout_late avg v(vout) from=$&last to=$&tstop
    meas tran residual avg offset from=$&tfrom to=$&tstop
    let drift_uv = 1e6 * (vout_late - vout_early)
    let residual_uv = 1e6 * residual
    print start_error_uv drift_uv residual_uv
    if start_error_uv > 100
      echo "error: the transient did not start from the two-phase average"
    else
      if abs(drift_uv) > 1000
        echo "error: the output is still settling, it moves $&drift_uv uV over the record"
      else
        set wr_singlescale
        set wr_vecnames
        wrdata ripple.txt v(vout)
      end
    end
  end
end
.endc
.end
