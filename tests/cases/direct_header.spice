* header of the direct search tests, which a fake simulator never reads
.temp -55
.param vdd=1.6
