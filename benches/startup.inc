* start-up time: from startup_from (s) until startup_signal stays within 1% of its final value

.control
* A missing signal leaves its length at 0, so the check below stops the bench.
let startup_n = 0
let startup_n = length(startup_signal)
if startup_n ne length(time)
  echo "ERROR: startup_signal has $&startup_n points against the run's time"
  quit 1
end

* The final value is the mean over the run's last 0.5 us. A signal still outside
* the band in the run's last microsecond, or one whose final value is under 1e-6, has
* not settled, so the window is printed as a lower bound with a note.
let startup_end = time[length(time) - 1]
let startup_tail = time ge (startup_end - 0.5u)
let startup_final = mean(startup_signal * startup_tail) / mean(startup_tail)
let startup_out = (abs(startup_signal - startup_final) gt (0.01 * abs(startup_final))) and (time ge startup_from)
let startup_last = vecmax(startup_out * time)
let startup_us = (startup_last - startup_from) * 1e6
if startup_us lt 0
  let startup_us = 0
end
let startup_settled = (startup_last lt (startup_end - 1u)) and (abs(startup_final) gt 1u)
if startup_settled
  echo "startup_us = $&startup_us"
else
  let startup_us = (startup_end - startup_from) * 1e6
  echo "note: the signal did not settle within 1% in the run, startup_us is the window (a lower bound)"
  echo "startup_us = $&startup_us"
end
.endc
