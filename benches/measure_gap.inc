* Return from an EN gap: Pout of each carrier period after EN comes back
.control
let gap_period = 1/900e6
let gap_en_level = vecmax(v(en))/2
meas tran t_gap_first when v(en)=$&gap_en_level rise=1
meas tran t_gap_fall when v(en)=$&gap_en_level fall=1 td=$&t_gap_first
meas tran t_gap_back when v(en)=$&gap_en_level rise=1 td=$&t_gap_fall
let gap_ns = 1e9*(t_gap_back - t_gap_fall)

let gap_pout_t = v(rfout)*v(rfout)/50
let gap_end = time[length(time)-1]
let gap_count = floor((gap_end - t_gap_back)/gap_period)
let gap_power = vector(gap_count)
let gap_k = 0
while gap_k < gap_count
  let gap_from = t_gap_back + gap_k*gap_period
  let gap_to = gap_from + gap_period
  meas tran p_gap_period avg gap_pout_t from=$&gap_from to=$&gap_to
  let gap_power[gap_k] = p_gap_period
  let gap_k = gap_k + 1
end

* settled power: the last 10 periods of the run
let gap_settled = mean(gap_power[gap_count-10,gap_count-1])
let gap_last_out = -1
let gap_k = 0
while gap_k < gap_count
  let gap_db = 10*log10(gap_power[gap_k]/gap_settled + 1e-30)
  if abs(gap_db) > 1
    let gap_last_out = gap_k
  end
  let gap_k = gap_k + 1
end
let gap_return_ns = 1e9*(gap_last_out + 2)*gap_period
let gap_pout_dbm = 10*log10(gap_settled/1e-3)
let gap_first_db = 10*log10(gap_power[0]/gap_settled + 1e-30)
print gap_ns gap_pout_dbm gap_first_db

* The output must be below the band when EN comes back, or the PA never
* stopped, and in it over the last 10 periods, or it never settled. Otherwise
* no return time is printed.
if gap_first_db >= -1
  echo "no return time: the first period after EN's return is already within 1 dB of the settled output"
else
  if gap_last_out > gap_count - 11
    echo "no return time: the output is not settled at the end of the run"
  else
    print gap_return_ns
  end
end
.endc
