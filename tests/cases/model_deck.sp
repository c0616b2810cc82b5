* model_deck.sp  Deck for the model bench's composition test
vdd        vdd     0       {vdd}
r1         vdd     0       1k
.control
op
.endc
.control
let i_ma = -i(vdd)*1e3
echo "i_ma = $&i_ma"
.endc
.end
