v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {planted for the unmet list's tests: attempt c} 0 0 0 0 0.4 0.4 {}
