* ==============================================================================
* register_words.sp    Serial words and tester force, written by tools/register_words.py
* ==============================================================================

vsclk  sclk_s 0 pwl(0 0 1.5e-06 0 1.505e-06 {vdd} 1.98e-06 {vdd} 1.985e-06 0 2.5e-06 0 2.505e-06 {vdd} 2.98e-06 {vdd} 2.985e-06 0 3.5e-06 0 3.505e-06 {vdd} 3.98e-06 {vdd} 3.985e-06 0 4.5e-06 0 4.505e-06 {vdd} 4.98e-06 {vdd} 4.985e-06 0 5.5e-06 0 5.505e-06 {vdd} 5.98e-06 {vdd} 5.985e-06 0 6.5e-06 0 6.505e-06 {vdd} 6.98e-06 {vdd} 6.985e-06 0 7.5e-06 0 7.505e-06 {vdd} 7.98e-06 {vdd} 7.985e-06 0 8.5e-06 0 8.505e-06 {vdd} 8.98e-06 {vdd} 8.985e-06 0 9.5e-06 0 9.505e-06 {vdd} 9.98e-06 {vdd} 9.985e-06 0 1.05e-05 0 1.0505e-05 {vdd} 1.098e-05 {vdd} 1.0985e-05 0 1.15e-05 0 1.1505e-05 {vdd} 1.198e-05 {vdd} 1.1985e-05 0 1.25e-05 0 1.2505e-05 {vdd} 1.298e-05 {vdd} 1.2985e-05 0 1.35e-05 0 1.3505e-05 {vdd} 1.398e-05 {vdd} 1.3985e-05 0 1.45e-05 0 1.4505e-05 {vdd} 1.498e-05 {vdd} 1.4985e-05 0 3.75e-05 0 3.7505e-05 {vdd} 3.798e-05 {vdd} 3.7985e-05 0 3.85e-05 0 3.8505e-05 {vdd} 3.898e-05 {vdd} 3.8985e-05 0 3.95e-05 0 3.9505e-05 {vdd} 3.998e-05 {vdd} 3.9985e-05 0 4.05e-05 0 4.0505e-05 {vdd} 4.098e-05 {vdd} 4.0985e-05 0 4.15e-05 0 4.1505e-05 {vdd} 4.198e-05 {vdd} 4.1985e-05 0 4.25e-05 0 4.2505e-05 {vdd} 4.298e-05 {vdd} 4.2985e-05 0 4.35e-05 0 4.3505e-05 {vdd} 4.398e-05 {vdd} 4.3985e-05 0 4.45e-05 0 4.4505e-05 {vdd} 4.498e-05 {vdd} 4.4985e-05 0 4.55e-05 0 4.5505e-05 {vdd} 4.598e-05 {vdd} 4.5985e-05 0 4.65e-05 0 4.6505e-05 {vdd} 4.698e-05 {vdd} 4.6985e-05 0 4.75e-05 0 4.7505e-05 {vdd} 4.798e-05 {vdd} 4.7985e-05 0 4.85e-05 0 4.8505e-05 {vdd} 4.898e-05 {vdd} 4.8985e-05 0 4.95e-05 0 4.9505e-05 {vdd} 4.998e-05 {vdd} 4.9985e-05 0 5.05e-05 0 5.0505e-05 {vdd} 5.098e-05 {vdd} 5.0985e-05 0 7.35e-05 0 7.3505e-05 {vdd} 7.398e-05 {vdd} 7.3985e-05 0 7.45e-05 0 7.4505e-05 {vdd} 7.498e-05 {vdd} 7.4985e-05 0 7.55e-05 0 7.5505e-05 {vdd} 7.598e-05 {vdd} 7.5985e-05 0 7.65e-05 0 7.6505e-05 {vdd} 7.698e-05 {vdd} 7.6985e-05 0 7.75e-05 0 7.7505e-05 {vdd} 7.798e-05 {vdd} 7.7985e-05 0 7.85e-05 0 7.8505e-05 {vdd} 7.898e-05 {vdd} 7.8985e-05 0 7.95e-05 0 7.9505e-05 {vdd} 7.998e-05 {vdd} 7.9985e-05 0 8.05e-05 0 8.0505e-05 {vdd} 8.098e-05 {vdd} 8.0985e-05 0 8.15e-05 0 8.1505e-05 {vdd} 8.198e-05 {vdd} 8.1985e-05 0 8.25e-05 0 8.2505e-05 {vdd} 8.298e-05 {vdd} 8.2985e-05 0 8.35e-05 0 8.3505e-05 {vdd} 8.398e-05 {vdd} 8.3985e-05 0 8.45e-05 0 8.4505e-05 {vdd} 8.498e-05 {vdd} 8.4985e-05 0 8.55e-05 0 8.5505e-05 {vdd} 8.598e-05 {vdd} 8.5985e-05 0 8.65e-05 0 8.6505e-05 {vdd} 8.698e-05 {vdd} 8.6985e-05 0 8.75e-05 0 8.7505e-05 {vdd} 8.798e-05 {vdd} 8.7985e-05 0 0.0001105 0 0.000110505 {vdd} 0.00011098 {vdd} 0.000110985 0 0.0001115 0 0.000111505 {vdd} 0.00011198 {vdd} 0.000111985 0 0.0001125 0 0.000112505 {vdd} 0.00011298 {vdd} 0.000112985 0 0.0001135 0 0.000113505 {vdd} 0.00011398 {vdd} 0.000113985 0 0.0001145 0 0.000114505 {vdd} 0.00011498 {vdd} 0.000114985 0 0.0001155 0 0.000115505 {vdd} 0.00011598 {vdd} 0.000115985 0 0.0001165 0 0.000116505 {vdd} 0.00011698 {vdd} 0.000116985 0 0.0001175 0 0.000117505 {vdd} 0.00011798 {vdd} 0.000117985 0 0.0001185 0 0.000118505 {vdd} 0.00011898 {vdd} 0.000118985 0 0.0001195 0 0.000119505 {vdd} 0.00011998 {vdd} 0.000119985 0 0.0001205 0 0.000120505 {vdd} 0.00012098 {vdd} 0.000120985 0 0.0001215 0 0.000121505 {vdd} 0.00012198 {vdd} 0.000121985 0 0.0001225 0 0.000122505 {vdd} 0.00012298 {vdd} 0.000122985 0 0.0001235 0 0.000123505 {vdd} 0.00012398 {vdd} 0.000123985 0)
vsdi   sdi_s  0 pwl(0 0 4e-06 0 4.005e-06 {vdd} 5e-06 {vdd} 5.005e-06 0 1.1e-05 0 1.1005e-05 {vdd} 1.3e-05 {vdd} 1.3005e-05 0 1.4e-05 0 1.4005e-05 {vdd} 3.7e-05 {vdd} 3.7005e-05 0 4e-05 0 4.0005e-05 {vdd} 4.6e-05 {vdd} 4.6005e-05 0 4.7e-05 0 4.7005e-05 {vdd} 4.9e-05 {vdd} 4.9005e-05 0 5e-05 0 5.0005e-05 {vdd} 7.3e-05 {vdd} 7.3005e-05 0 7.7e-05 0 7.7005e-05 {vdd} 7.8e-05 {vdd} 7.8005e-05 0 8.4e-05 0 8.4005e-05 {vdd} 8.6e-05 {vdd} 8.6005e-05 0 8.7e-05 0 8.7005e-05 {vdd} 0.00011 {vdd} 0.000110005 0 0.000111 0 0.000111005 {vdd} 0.000114 {vdd} 0.000114005 0 0.000115 0 0.000115005 {vdd} 0.000117 {vdd} 0.000117005 0 0.000118 0 0.000118005 {vdd} 0.000119 {vdd} 0.000119005 0 0.00012 0 0.000120005 {vdd} 0.000122 {vdd} 0.000122005 0 0.000123 0 0.000123005 {vdd})
vle    le_s   0 pwl(0 0 1.525e-05 0 1.5255e-05 {vdd} 1.575e-05 {vdd} 1.5755e-05 0 5.125e-05 0 5.1255e-05 {vdd} 5.175e-05 {vdd} 5.1755e-05 0 8.825e-05 0 8.8255e-05 {vdd} 8.875e-05 {vdd} 8.8755e-05 0 0.00012425 0 0.000124255 {vdd} 0.00012475 {vdd} 0.000124755 0)
iforce 0      atf pwl(0 0 2.4e-05 0 2.4005e-05 1e-06 3e-05 1e-06 3.0005e-05 -1e-06 3.6e-05 -1e-06 3.6005e-05 0 6e-05 0 6.0005e-05 1e-06 6.6e-05 1e-06 6.6005e-05 -1e-06 7.2e-05 -1e-06 7.2005e-05 0 9.7e-05 0 9.7005e-05 1e-06 0.000103 1e-06 0.000103005 -1e-06 0.000109 -1e-06 0.000109005 0 0.000133 0 0.000133005 1e-06 0.000139 1e-06 0.000139005 -1e-06 0.000145 -1e-06 0.000145005 0)

.csparam word1_high = 3e-05
.csparam word1_low = 3.6e-05
.csparam word2_high = 6.6e-05
.csparam word2_low = 7.2e-05
.csparam word3_high = 0.000103
.csparam word3_low = 0.000109
.csparam word4_high = 0.000139
.csparam word4_low = 0.000145
.csparam words_end = 0.000146
