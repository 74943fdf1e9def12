* trim.sp    input-referred trim range of slice 4
* ---------------------------------------------------------------------------

.include slices.inc
.param vdiff=0
.param vcm=0.9

* calibration off, clock parked low
VCAL      CAL    0      0
VCLK      CLKS   0      0

.control
set num_threads=1

* By default ngspice falls back to a transient operating point when gmin and
* source stepping fail, and reports success. A zero optran step deselects
* that fallback, so a failed operating point stays an error.
optran 1 1 1 0 10u 0

* ---------------------------------------------------------------------------
* Search settings
* ---------------------------------------------------------------------------
* Inputs are differential, in volts. Each search brackets the threshold
* within +-span and stops when the bracket is narrower than tolerance.

let span       = 0.1
let tolerance  = 1e-5
let limit      = 40
let sentinel   = 1e30
let operations = 0

* Vectors made after an analysis belong to its plot and drop out of view at
* the next op. Every search vector is therefore made here, in the constant
* plot, and each op plot is destroyed once read.
let x     = 0
let vd    = 0
let vo    = 0
let lo    = 0
let hi    = 0
let flo   = 0
let fhi   = 0
let wlo   = 0
let whi   = 0
let side  = 0
let count = 0

* ---------------------------------------------------------------------------
* Thresholds at codes 0, 15, 16 and 31
* ---------------------------------------------------------------------------
* Slices 3 and 5 and preamp 6 stay at code 15. The search is false position
* with the Illinois weight. Each trial is held at least half a tolerance
* inside the bracket, so a stalled end still moves.

foreach code 0 15 16 31
  alterparam code4 = $code
  reset
  let vcm   = @vinp[dc]
  let count = 0
  let side  = 0

  repeat $&limit
    if (count < 2) or (hi - lo > tolerance)

      * trial input
      if count = 0
        let x = -span
      end
      if count = 1
        let x = span
      end
      if count > 1
        let x = hi - whi*(hi - lo)/(whi - wlo)
        if x < lo + tolerance/2
          let x = lo + tolerance/2
        end
        if x > hi - tolerance/2
          let x = hi - tolerance/2
        end
      end

      * operating point
      * A failed op leaves no vectors, so vo keeps the sentinel.
      alter vinp dc = vcm + x/2
      let vo = sentinel
      op
      let vo = v(outp4) - v(outn4)
      let vd = v(inps) - v(inns)
      destroy $curplot
      let operations = operations + 1
      if vo = sentinel
        echo Error: operating point failed at code $code
        quit 1
      end

      * bracket update
      if count = 0
        let lo  = vd
        let flo = vo
        let wlo = vo
      end
      if count = 1
        let hi  = vd
        let fhi = vo
        let whi = vo
        if flo*fhi >= 0
          echo Error: no sign change within +-span at code $code
          quit 1
        end
      end
      if count > 1
        if vo*flo > 0
          let lo  = vd
          let flo = vo
          let wlo = vo
          if side = -1
            let whi = whi/2
          end
          let side = -1
        else
          let hi  = vd
          let fhi = vo
          let whi = vo
          if side = 1
            let wlo = wlo/2
          end
          let side = 1
        end
      end
      let count = count + 1
    end
  end

  if hi - lo > tolerance
    echo Error: search did not close at code $code
    quit 1
  end
  let thr$code = (lo + hi)/2
  let ops$code = count
end

* ---------------------------------------------------------------------------
* Range and step
* ---------------------------------------------------------------------------
* A higher code moves the output up, so the threshold moves down.

let thr0_mv      = 1000*thr0
let thr15_mv     = 1000*thr15
let thr16_mv     = 1000*thr16
let thr31_mv     = 1000*thr31
let middle       = (thr15 + thr16)/2
let up_mv        = 1000*(middle - thr31)
let down_mv      = 1000*(thr0 - middle)
let step_mv      = 1000*(thr15 - thr16)
let mean_step_mv = 1000*(thr0 - thr31)/31
let range_mv     = up_mv
if down_mv < up_mv
  let range_mv = down_mv
end
print thr0_mv thr15_mv thr16_mv thr31_mv
print ops0 ops15 ops16 ops31 operations
print up_mv down_mv range_mv step_mv mean_step_mv

* This build of ngspice has no getrusage and reports elapsed time here,
* which bounds the CPU time of a single-threaded run.
rusage totalcputime
.endc
