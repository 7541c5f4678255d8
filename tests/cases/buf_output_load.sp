* extra load on the outputs of the buf bench's DUT
CY y 0 {cextra}
CYN y_n 0 {cextra}
