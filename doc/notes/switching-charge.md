# Switching charge above the two-step ideal

## What was seen

At code 683 and 250 kS/s, typical corner, the power bench read 548 Cu*VREF from VREF in one conversion and a
net 120 Cu*VREF from VCM. An ideal two-step sequence draws no net charge from VCM.

## How it was split

We put a zero-volt source in the VREF and VCM pins of each of the 20 drivers in a scratch copy of `kosar_core`
and ran one frame of the one-conversion deck at code 683 (typical, schematic cells, one frame between two DONE
rises). Each driver's charge was integrated over every PH1 pulse and over the rest of each low half, and set
against a charge model of the same sequence: binary weights, floating top plates during the conversion, and the
return to the sampling state through the sampler. That model gives 476 Cu*VREF from VREF and none from VCM at
this code, and 966 for the same sequence in one step; the two-step saving is 51%. (The 408 and 829 quoted for
this code before came from a calculation we could not repeat; their ratio is the same.)

| run | VREF | VCM net |
|---|---|---|
| as built: controller buffers joined to their inputs, estimated loads in the array | 543 | 120 |
| buffers working (see the note on the controller output buffers) | 506 | 95 |
| estimated bottom-plate loads of 2 to 3 fF a plate, the array's own now from extraction | 491 | 93 |
| LVL through a delay gate | 484 | 6 |
| charge model | 476 | 0 |

## Cause

The VCM charge was a race inside every driver at each two-step move. LVL and MID leave the controller on the
same falling edge and PH1 is already high, so the driver selects VCM one NAND delay after MID arrives. LVL
reached the rail gates in the same time, and for about 0.3 ns the new rail device was on as well: the plate of
C0 rose to 0.63 V on its way to VCM. On a move down the ground NMOS pulled the plate low and VCM then supplied
the charge back, which is where VCM's net charge came from. On a move up VREF paid and VCM took it back.

## Fix

- LVL reaches the drivers through a kit delay gate (`sg13g2_dlygate4sd3_1`, about 0.35 ns at typical), MID
  through a plain buffer, so VCM is selected before the level moves.
- LVL[9] now stays high while enabled, and CD moves on MID[9] alone. With LVL delayed, a level that changed
  on the edge where MID[9] falls would have held CD on its old rail for the delay.
- The remaining 8 Cu*VREF above the model is the charge of the estimated wire loads and the drivers'
  junctions, which the model leaves out.

The power bench keeps printing both charges (`vref_charge_cu` and `vcm_charge_cu`).

## On the extracted core

With the trim units added the same split gives 486 and 6 on schematic cells, 489 and 6 with the extracted
driver, and 662 and 8 with the extracted driver and half array. The power bench on the extracted core reads
668 Cu*VREF and a net 9 (hand run `signoff sim signoff/kosar.toml power --corner tt --samples 0`, 2.93 uW at
250 kS/s, within the 5 uW row). The array's wiring is what adds the 172: it puts 4.6% more capacitance on
every unit, 300 fF between bottom plates of different bits (78 fF between C8 and C7, 20 to 25 fF between
neighbours in the two mixed columns, where a C1 plate of 13 fF meets 20 fF to C2), and 150 fF from the bottom
plates to the substrate. A driver holding its plate against a neighbour that moves draws that charge too. We
have not split it further; wider gaps between plates of different bits are the way to win it back.

At the slow corner the VCM step of a move down does not finish within PH1: on the MSB plate, with the
extracted driver and the array's bus load, the plate is still 137 mV above VCM when PH1 ends, so VCM takes back
351 fC of the 491 fC it gave on the way up and ground takes the rest (`signoff run signoff/dac.toml`, driver
bench at the slow corner). The transmission gate to VCM has little overdrive at 1.08 V and -40 C. It costs
energy only: the final step still settles 19.6 ns after PH1, against 80 ns.
