* bits of the signed trim code, t4 the sign and t3 the msb; the code pins
* and the trim dac's nodesets (benches/opstart/) follow them
.param trimmag={abs(trim)}
.param trimbit4={trim<0}
.param trimbit3={floor(trimmag/8)-2*floor(trimmag/16)}
.param trimbit2={floor(trimmag/4)-2*floor(trimmag/8)}
.param trimbit1={floor(trimmag/2)-2*floor(trimmag/4)}
.param trimbit0={trimmag-2*floor(trimmag/2)}
