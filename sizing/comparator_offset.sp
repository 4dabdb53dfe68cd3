* input that balances the comparator with one gate shifted, by bisection
.include "@HEADER@"
.include "@CELLS@"
.temp @TEMP@
@COMPARATOR@
vdd vdd 0 1.8
vss vss 0 0
vp vinp 0 dc 0.9
vn vinn 0 dc 0.9
vclk clk 0 pulse(0 1.8 0.2n 50p 50p 5n 10n)
xdut vinp vinn clk outp outn vdd vss comparator

.control
set num_threads=1
set low = -@RANGE@
set high = @RANGE@
repeat 9
  let middle = ($low + $high) / 2
  set tried = "$&middle"
  let plus = 0.9 + middle / 2
  let minus = 0.9 - middle / 2
  alter vp dc = $&plus
  alter vn dc = $&minus
  tran 2p 3n
  meas tran up find v(xdut.lp) at=2.8n
  meas tran down find v(xdut.ln) at=2.8n
  if up > down
    set high = $tried
  else
    set low = $tried
  end
end
let balance = ($low + $high) / 2
print balance
.endc
.end
