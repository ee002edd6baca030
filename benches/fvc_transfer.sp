* fvc's transfer: the trim code that puts VPK at 8 uA/(1 pF x 9.5 MHz), then VPK at 6, 9.5 and 12 MHz at that code
* STIMULUS
* Every run presets C1 at 0 V, C2 at 8 uA/(1 pF x F), the divider's latches with VD50 low and the watchdog timer
* that runs while VD50 is low (design review C1). VCMP's first rising edge starts the first ramp. A run holds
* periods VD50 periods and reads VPK over the last two.
* Outside CI, sweep = 1 reads VPK from 6 to 12 MHz in steps of 0.5 MHz, fixed_code skips the search, and
* preset_error starts C2 that fraction away from its preset.
.param fcmp=9.5e6 code=32 first_edge=20n periods=4 sweep=0 fixed_code=-1 preset_error=0
.param period={1/fcmp}
.param vpk_start={8e-6/(1e-12*fcmp)*(1 + preset_error)}
vdd vdd 0 {vdd}
ven en 0 {vdd}
* the reference sinks IBIAS out of the pin to VSS
ibias ibias 0 {1u*ibias_scale}
vcmp vcmp 0 pulse(0 {vdd} {first_edge - 0.5n} 1n 1n {period/2 - 1n} {period})
* TRIM0 is the least bit of code
vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtrim4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vtrim5 trim5 0 {vdd*floor(code/32)}
xdut vdd 0 vcmp en trim0 trim1 trim2 trim3 trim4 trim5 ibias vpk ibias_ota fvc
* LOADS
* cfc_ota's IBIAS diode, four units of 1u x 2 x 10u, into which IBIAS_OTA sinks
xota_1a ota_1 ibias_ota vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_1b ibias_ota ibias_ota ota_1 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_2a ota_2 ibias_ota vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_2b ibias_ota ibias_ota ota_2 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_3a ota_3 ibias_ota vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_3b ibias_ota ibias_ota ota_3 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_4a ota_4 ibias_ota vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_4b ibias_ota ibias_ota ota_4 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
* PRESETS
.ic v(vpk)={vpk_start} v(xdut.c1)=0
.ic v(xdut.xphases.q)=0 v(xdut.xphases.qn)={vdd}
.ic v(xdut.xphases.xdivider.master)={vdd} v(xdut.xphases.xdivider.master_b)=0
.ic v(xdut.xphases.xdivider.master_hold)={vdd} v(xdut.xphases.xdivider.slave)={vdd}
.ic v(xdut.xphases.xdivider.slave_hold)={vdd} v(xdut.xphases.xwatchdog_low.x)=0
* VALUES FOR THE CONTROL SCRIPT
.csparam supply={vdd}
.csparam read_periods={periods}
.csparam sweep_mode={sweep}
.csparam code_given={fixed_code}
* The converter's accuracy benches keep gear at reltol 1e-4 (doc/runs.md). Runs stopped on a too-small time
* step at IBIAS at ff_cold, fs_cold and tt, at points that moved with the step limit, abstol, the solver and a
* teraohm from each node. A vntol of 0.1 uV in place of 1 uV ran every failing case we had to its end. A run
* that still stops runs again with another step limit (doc/fvc_transfer.md).
.option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear rshunt=1e12 klu
.tran 0.5n 1u 0 5n
.control
set num_threads=1
* STATE
* Kept in the constants plot, which outlives each run's plot.
setplot const
let target = 8e-6/(1e-12*9.5e6)
let settle_limit_pct = 0.05
let search_codes = vector(2)
let search_codes[0] = 16
let search_codes[1] = 48
let vpk_at = vector(64)*0
let settle_at = vector(64)*0
let run_at = vector(64)*0
* the frequencies read at the chosen code besides 9.5 MHz, or the sweep's
let frequencies = vector(2)
let frequencies[0] = 6e6
let frequencies[1] = 12e6
if sweep_mode > 0
  let frequencies = 6e6 + 0.5e6*vector(13)
end
let vpk_of = frequencies*0
let settle_of = frequencies*0
let frequency_index = 0
* Stages 0 and 1 are the search runs, 2 the confirming pair, 3 the frequencies at the code and 4 the end.
* Stage -1 ends the bench without a code.
let stage = 0
if code_given >= 0
  let stage = 3
end
let low_code = 0
let high_code = 0
let best_code = code_given
let code_estimate = code_given
let shifts = 0
let passes = 0
let next_code = 0
let next_fcmp = 0
let tstop = 0
let attempts = 0
let run_end = 0
let vpk_last_but_one = 0
let vpk_last = 0
let run_settle = 0
let run_vpk = 0
let low_error = 0
let high_error = 0
let rise_count = read_periods + 1
let half = supply/2
set half = "$&half"
while stage >= 0 & stage < 4 & passes < 40
  let passes = passes + 1
  * NEXT RUN
  let next_code = -1
  let next_fcmp = 9.5e6
  if stage < 2
    let next_code = search_codes[stage]
  end
  if stage = 2
    if run_at[low_code] = 0
      let next_code = low_code
    else
      if run_at[high_code] = 0
        let next_code = high_code
      end
    end
  end
  * The pair must lie either side of the target, or at an end of the range. Otherwise it moves one code
  * towards the target, at most twice.
  if stage = 2 & next_code < 0
    if vpk_at[low_code] > target & low_code > 0
      let high_code = low_code
      let low_code = low_code - 1
      let shifts = shifts + 1
    else
      if vpk_at[high_code] < target & high_code < 63
        let low_code = high_code
        let high_code = high_code + 1
        let shifts = shifts + 1
      else
        let low_error = abs(vpk_at[low_code] - target)
        let high_error = abs(vpk_at[high_code] - target)
        let best_code = high_code
        if low_error <= high_error
          let best_code = low_code
        end
        let stage = 3
        * Without a code the frequencies are not run, but the sweep goes on, since it prints how far each
        * of its runs settled.
        if settle_at[low_code] > settle_limit_pct | settle_at[high_code] > settle_limit_pct
          echo no code: a run of the confirming pair had not settled
          if sweep_mode = 0
            let stage = 4
          end
        end
      end
    end
    if shifts > 2
      echo no code: the confirming pair moved three times
      let stage = -1
    end
  end
  if stage = 3
    let next_code = best_code
    let next_fcmp = frequencies[frequency_index]
    * the sweep's 9.5 MHz point is the pair's run at the code
    if next_fcmp = 9.5e6 & run_at[best_code] = 1
      let vpk_of[frequency_index] = vpk_at[best_code]
      let settle_of[frequency_index] = settle_at[best_code]
      let frequency_index = frequency_index + 1
      let next_code = -1
    end
  end
  * RUN
  if next_code >= 0
    alterparam code=$&next_code
    alterparam fcmp=$&next_fcmp
    reset
    let tstop = 20e-9 + (2*read_periods + 0.25)/next_fcmp
    set tstop = "$&tstop"
    let vpk_last_but_one = -1
    let vpk_last = -1
    * A run that stops short on a too-small time step runs once more with a step limit of 2 ns.
    let attempts = 0
    let run_end = 0
    set step_limit = 5n
    while attempts < 2 & run_end < tstop*0.9999
      let attempts = attempts + 1
      if attempts > 1
        echo the run at code $&next_code and $&next_fcmp Hz stopped at $&run_end s and runs again
        set step_limit = 2n
        destroy all
      end
      tran 0.5n $tstop 0 $step_limit
      let run_end = time[length(time) - 1]
    end
    let rise_before = read_periods - 1
    meas tran rise_first when v(xdut.ramp)=$half rise=$&rise_before
    meas tran rise_second when v(xdut.ramp)=$half rise=$&read_periods
    meas tran rise_last when v(xdut.ramp)=$half rise=$&rise_count
    meas tran vpk_last_but_one avg v(vpk) from=$&rise_first to=$&rise_second
    meas tran vpk_last avg v(vpk) from=$&rise_second to=$&rise_last
    if vpk_last_but_one <= 0 | vpk_last <= 0
      echo no reading in the run at code $&next_code and $&next_fcmp Hz
      let stage = -1
    else
      let run_vpk = vpk_last
      let run_settle = abs(vpk_last - vpk_last_but_one)/vpk_last*100
      echo run at code $&next_code and $&next_fcmp Hz: VPK $&run_vpk V last two periods $&run_settle % apart
      if stage <= 2
        let vpk_at[next_code] = run_vpk
        let settle_at[next_code] = run_settle
        let run_at[next_code] = 1
      end
      if stage = 3
        let vpk_of[frequency_index] = run_vpk
        let settle_of[frequency_index] = run_settle
        let frequency_index = frequency_index + 1
        if frequency_index >= length(frequencies)
          let stage = 4
        end
      end
      if stage = 1
        * SEARCH
        * VPK is linear in the code. Both search runs start from the target, so a reading not yet settled
        * lies towards it in proportion to its distance, which leaves the line's crossing where it is.
        let stage = 2
        let slope = (vpk_at[search_codes[1]] - vpk_at[search_codes[0]])/(search_codes[1] - search_codes[0])
        if slope <= 0
          echo no code: VPK does not rise with the code
          let stage = -1
        else
          let code_estimate = search_codes[0] + (target - vpk_at[search_codes[0]])/slope
          let low_code = floor(code_estimate)
          if low_code < 0
            let low_code = 0
          end
          if low_code > 62
            let low_code = 62
          end
          let high_code = low_code + 1
        end
      end
      if stage = 0
        let stage = 1
      end
    end
    destroy all
  end
end
* FIGURES
* Neither the code nor VPK is given unless every run that chose or measured it settled.
if stage = 4
  let error_of = (vpk_of*1e-12*frequencies/8e-6 - 1)*100
  if sweep_mode > 0
    let sweep_index = 0
    while sweep_index < length(frequencies)
      let sweep_fcmp = frequencies[sweep_index]
      let sweep_vpk = vpk_of[sweep_index]
      let sweep_error = error_of[sweep_index]
      let sweep_settle = settle_of[sweep_index]
      echo sweep $&sweep_fcmp Hz: VPK $&sweep_vpk V error $&sweep_error % last two periods $&sweep_settle % apart
      let sweep_index = sweep_index + 1
    end
  end
  let code_settled = 1
  if code_given < 0
    let settle_code_pct = settle_at[low_code]
    if settle_at[high_code] > settle_code_pct
      let settle_code_pct = settle_at[high_code]
    end
    print code_estimate settle_code_pct
    if settle_code_pct > settle_limit_pct
      let code_settled = 0
    end
  end
  if code_settled = 1
    let code = best_code
    let code_margin = code
    if 63 - code < code_margin
      let code_margin = 63 - code
    end
    print code code_margin
  end
  if sweep_mode = 0 & code_given < 0 & code_settled = 1
    let vpk_9p5mhz_v = vpk_at[best_code]
    let error_9p5mhz_pct = (vpk_9p5mhz_v*1e-12*9.5e6/8e-6 - 1)*100
    let settle_6mhz_pct = settle_of[0]
    let settle_12mhz_pct = settle_of[1]
    print vpk_9p5mhz_v error_9p5mhz_pct settle_6mhz_pct settle_12mhz_pct
    if settle_6mhz_pct <= settle_limit_pct & settle_12mhz_pct <= settle_limit_pct
      let vpk_6mhz_v = vpk_of[0]
      let vpk_12mhz_v = vpk_of[1]
      let error_6mhz_pct = error_of[0]
      let error_12mhz_pct = error_of[1]
      let vpk_error_signed_pct = error_6mhz_pct
      if abs(error_9p5mhz_pct) > abs(vpk_error_signed_pct)
        let vpk_error_signed_pct = error_9p5mhz_pct
      end
      if abs(error_12mhz_pct) > abs(vpk_error_signed_pct)
        let vpk_error_signed_pct = error_12mhz_pct
      end
      let vpk_error_pct = abs(vpk_error_signed_pct)
      print vpk_6mhz_v vpk_12mhz_v error_6mhz_pct error_12mhz_pct
      print vpk_error_pct vpk_error_signed_pct
    else
      echo no VPK error: a run at 6 or 12 MHz had not settled
    end
  end
end
.endc
.end
