* rx_term behavioural stand-in
.subckt rx_term pad en vdd vss
Rterm pad vdd 40
.ends rx_term
