s/w=3.8e-6 l=3.8e-6/w=2.7e-6 l=2.7e-6/g
s/name=L1 l=150p/name=L1 l=180p/
