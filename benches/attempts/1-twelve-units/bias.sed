s#{sg13g2_pr/rsil.sym} \(.*\) {name=R1 w=0.5e-6 l=27e-6 model=rsil#{sg13g2_pr/rppd.sym} \1 {name=R1 w=2e-6 l=2.73e-6 model=rppd#
