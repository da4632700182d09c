goals {gain 83 gbw 12e6x pm 60 iq 110e-6 psrr 60 settle 400e-9}

bias {reference 5e-6}

mirror {level 3 length 2 width 3}

cascode {gain 1000 check 20 margin 0.03 most 1e6}

pair {length 1 width 5 fingers 2 level 1.5}

folding {ratio 3}

settle {step 1.0 error 1e-3 feedback 0.5}

output {
    quiescent 35e-6
    sense 8
    mirror 8
    nfet {length 0.5 width 5}
    pfet {length 0.5 width 5}
}

selector {length 0.5 width 5}

compensation {ratio 1.0 least 0.8e-12}
mim {width 10 length 10}

classab {crossover {0.3 0.2 0.15 0.1 0.07} zero {0.25 0.125} margin 55}
sense {resistance 20e3 units 1}
