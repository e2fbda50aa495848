* Generated file, do not edit. Regenerate it with:
*   python3 -m easylight.prbs pwl --pattern prbs7 --bits 264 --ui 100e-12 --edge 25e-12 --out benches/prbs7.inc
* prbs7, 264 bits, ui 1e-10 s, edge 2.5e-11 s (0-100 %), delay 0 s
* node pat is -0.5 V for bit 0 and 0.5 V for bit 1

.subckt prbs7_pattern pat
Vpat pat 0 PWL(
+ 0 0.5  6.875e-10 0.5  7.125e-10 -0.5  1.2875e-09 -0.5
+ 1.3125e-09 0.5  1.3875e-09 0.5  1.4125e-09 -0.5  1.8875e-09 -0.5
+ 1.9125e-09 0.5  2.0875e-09 0.5  2.1125e-09 -0.5  2.4875e-09 -0.5
+ 2.5125e-09 0.5  2.5875e-09 0.5  2.6125e-09 -0.5  2.6875e-09 -0.5
+ 2.7125e-09 0.5  2.7875e-09 0.5  2.8125e-09 -0.5  3.0875e-09 -0.5
+ 3.1125e-09 0.5  3.4875e-09 0.5  3.5125e-09 -0.5  3.6875e-09 -0.5
+ 3.7125e-09 0.5  3.7875e-09 0.5  3.8125e-09 -0.5  4.0875e-09 -0.5
+ 4.1125e-09 0.5  4.1875e-09 0.5  4.2125e-09 -0.5  4.2875e-09 -0.5
+ 4.3125e-09 0.5  4.4875e-09 0.5  4.5125e-09 -0.5  4.6875e-09 -0.5
+ 4.7125e-09 0.5  4.9875e-09 0.5  5.0125e-09 -0.5  5.0875e-09 -0.5
+ 5.1125e-09 0.5  5.1875e-09 0.5  5.2125e-09 -0.5  5.2875e-09 -0.5
+ 5.3125e-09 0.5  5.3875e-09 0.5  5.4125e-09 -0.5  5.5875e-09 -0.5
+ 5.6125e-09 0.5  6.0875e-09 0.5  6.1125e-09 -0.5  6.1875e-09 -0.5
+ 6.2125e-09 0.5  6.2875e-09 0.5  6.3125e-09 -0.5  6.6875e-09 -0.5
+ 6.7125e-09 0.5  6.9875e-09 0.5  7.0125e-09 -0.5  7.2875e-09 -0.5
+ 7.3125e-09 0.5  7.3875e-09 0.5  7.4125e-09 -0.5  7.5875e-09 -0.5
+ 7.6125e-09 0.5  7.6875e-09 0.5  7.7125e-09 -0.5  7.8875e-09 -0.5
+ 7.9125e-09 0.5  8.0875e-09 0.5  8.1125e-09 -0.5  8.1875e-09 -0.5
+ 8.2125e-09 0.5  8.3875e-09 0.5  8.4125e-09 -0.5  8.4875e-09 -0.5
+ 8.5125e-09 0.5  8.5875e-09 0.5  8.6125e-09 -0.5  8.6875e-09 -0.5
+ 8.7125e-09 0.5  8.8875e-09 0.5  8.9125e-09 -0.5  8.9875e-09 -0.5
+ 9.0125e-09 0.5  9.3875e-09 0.5  9.4125e-09 -0.5  9.4875e-09 -0.5
+ 9.5125e-09 0.5  9.6875e-09 0.5  9.7125e-09 -0.5  9.9875e-09 -0.5
+ 1.00125e-08 0.5  1.01875e-08 0.5  1.02125e-08 -0.5  1.02875e-08 -0.5
+ 1.03125e-08 0.5  1.03875e-08 0.5  1.04125e-08 -0.5  1.05875e-08 -0.5
+ 1.06125e-08 0.5  1.06875e-08 0.5  1.07125e-08 -0.5  1.07875e-08 -0.5
+ 1.08125e-08 0.5  1.10875e-08 0.5  1.11125e-08 -0.5  1.11875e-08 -0.5
+ 1.12125e-08 0.5  1.14875e-08 0.5  1.15125e-08 -0.5  1.16875e-08 -0.5
+ 1.17125e-08 0.5  1.18875e-08 0.5  1.19125e-08 -0.5  1.20875e-08 -0.5
+ 1.21125e-08 0.5  1.21875e-08 0.5  1.22125e-08 -0.5  1.22875e-08 -0.5
+ 1.23125e-08 0.5  1.23875e-08 0.5  1.24125e-08 -0.5  1.24875e-08 -0.5
+ 1.25125e-08 0.5  1.25875e-08 0.5  1.26125e-08 -0.5  1.26875e-08 -0.5
+ 1.27125e-08 0.5  1.33875e-08 0.5  1.34125e-08 -0.5  1.39875e-08 -0.5
+ 1.40125e-08 0.5  1.40875e-08 0.5  1.41125e-08 -0.5  1.45875e-08 -0.5
+ 1.46125e-08 0.5  1.47875e-08 0.5  1.48125e-08 -0.5  1.51875e-08 -0.5
+ 1.52125e-08 0.5  1.52875e-08 0.5  1.53125e-08 -0.5  1.53875e-08 -0.5
+ 1.54125e-08 0.5  1.54875e-08 0.5  1.55125e-08 -0.5  1.57875e-08 -0.5
+ 1.58125e-08 0.5  1.61875e-08 0.5  1.62125e-08 -0.5  1.63875e-08 -0.5
+ 1.64125e-08 0.5  1.64875e-08 0.5  1.65125e-08 -0.5  1.67875e-08 -0.5
+ 1.68125e-08 0.5  1.68875e-08 0.5  1.69125e-08 -0.5  1.69875e-08 -0.5
+ 1.70125e-08 0.5  1.71875e-08 0.5  1.72125e-08 -0.5  1.73875e-08 -0.5
+ 1.74125e-08 0.5  1.76875e-08 0.5  1.77125e-08 -0.5  1.77875e-08 -0.5
+ 1.78125e-08 0.5  1.78875e-08 0.5  1.79125e-08 -0.5  1.79875e-08 -0.5
+ 1.80125e-08 0.5  1.80875e-08 0.5  1.81125e-08 -0.5  1.82875e-08 -0.5
+ 1.83125e-08 0.5  1.87875e-08 0.5  1.88125e-08 -0.5  1.88875e-08 -0.5
+ 1.89125e-08 0.5  1.89875e-08 0.5  1.90125e-08 -0.5  1.93875e-08 -0.5
+ 1.94125e-08 0.5  1.96875e-08 0.5  1.97125e-08 -0.5  1.99875e-08 -0.5
+ 2.00125e-08 0.5  2.00875e-08 0.5  2.01125e-08 -0.5  2.02875e-08 -0.5
+ 2.03125e-08 0.5  2.03875e-08 0.5  2.04125e-08 -0.5  2.05875e-08 -0.5
+ 2.06125e-08 0.5  2.07875e-08 0.5  2.08125e-08 -0.5  2.08875e-08 -0.5
+ 2.09125e-08 0.5  2.10875e-08 0.5  2.11125e-08 -0.5  2.11875e-08 -0.5
+ 2.12125e-08 0.5  2.12875e-08 0.5  2.13125e-08 -0.5  2.13875e-08 -0.5
+ 2.14125e-08 0.5  2.15875e-08 0.5  2.16125e-08 -0.5  2.16875e-08 -0.5
+ 2.17125e-08 0.5  2.20875e-08 0.5  2.21125e-08 -0.5  2.21875e-08 -0.5
+ 2.22125e-08 0.5  2.23875e-08 0.5  2.24125e-08 -0.5  2.26875e-08 -0.5
+ 2.27125e-08 0.5  2.28875e-08 0.5  2.29125e-08 -0.5  2.29875e-08 -0.5
+ 2.30125e-08 0.5  2.30875e-08 0.5  2.31125e-08 -0.5  2.32875e-08 -0.5
+ 2.33125e-08 0.5  2.33875e-08 0.5  2.34125e-08 -0.5  2.34875e-08 -0.5
+ 2.35125e-08 0.5  2.37875e-08 0.5  2.38125e-08 -0.5  2.38875e-08 -0.5
+ 2.39125e-08 0.5  2.41875e-08 0.5  2.42125e-08 -0.5  2.43875e-08 -0.5
+ 2.44125e-08 0.5  2.45875e-08 0.5  2.46125e-08 -0.5  2.47875e-08 -0.5
+ 2.48125e-08 0.5  2.48875e-08 0.5  2.49125e-08 -0.5  2.49875e-08 -0.5
+ 2.50125e-08 0.5  2.50875e-08 0.5  2.51125e-08 -0.5  2.51875e-08 -0.5
+ 2.52125e-08 0.5  2.52875e-08 0.5  2.53125e-08 -0.5  2.53875e-08 -0.5
+ 2.54125e-08 0.5  2.60875e-08 0.5  2.61125e-08 -0.5
+ )
.ends prbs7_pattern
