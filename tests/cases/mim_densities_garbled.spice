* SKY130 Spice File.
.param
+ camimc=  2.00e-1S  ; Units: farad/micrometer^2
+ cpmimc = 0.19e-15 ; Units: farad/micrometer
