* legrms wake-up with the tones wave of the crest set, written by python3 -m records.decks from tests/cases/crest/tones.txt
.param fsig=1meg irms={20u/sqrt(2)} iref=10u tstop=50u
.param ipk={2.4500635*irms}

* SIGNAL
* A current source takes no repeat in ngspice, so a repeating PWL voltage drives a transconductance.
VWAVE WAVE 0 PWL(
+ {0/fsig} {1*ipk} {0.003906/fsig} {0.998595*ipk} {0.007812/fsig} {0.994386*ipk} {0.011719/fsig} {0.98739*ipk}
+ {0.015625/fsig} {0.977637*ipk} {0.019531/fsig} {0.965168*ipk} {0.023438/fsig} {0.950035*ipk} {0.027344/fsig} {0.932303*ipk}
+ {0.03125/fsig} {0.912045*ipk} {0.035156/fsig} {0.889346*ipk} {0.039062/fsig} {0.864301*ipk} {0.042969/fsig} {0.837015*ipk}
+ {0.046875/fsig} {0.807601*ipk} {0.050781/fsig} {0.776181*ipk} {0.054688/fsig} {0.742886*ipk} {0.058594/fsig} {0.707852*ipk}
+ {0.0625/fsig} {0.671223*ipk} {0.066406/fsig} {0.63315*ipk} {0.070312/fsig} {0.593788*ipk} {0.074219/fsig} {0.553295*ipk}
+ {0.078125/fsig} {0.511836*ipk} {0.082031/fsig} {0.469577*ipk} {0.085938/fsig} {0.426686*ipk} {0.089844/fsig} {0.383333*ipk}
+ {0.09375/fsig} {0.339688*ipk} {0.097656/fsig} {0.295921*ipk} {0.101562/fsig} {0.252201*ipk} {0.105469/fsig} {0.208695*ipk}
+ {0.109375/fsig} {0.165568*ipk} {0.113281/fsig} {0.122981*ipk} {0.117188/fsig} {0.08109*ipk} {0.121094/fsig} {0.040047*ipk}
+ {0.125/fsig} {0*ipk} {0.128906/fsig} {-0.038912*ipk} {0.132812/fsig} {-0.076555*ipk} {0.136719/fsig} {-0.112804*ipk}
+ {0.140625/fsig} {-0.147539*ipk} {0.144531/fsig} {-0.180653*ipk} {0.148438/fsig} {-0.212043*ipk} {0.152344/fsig} {-0.241619*ipk}
+ {0.15625/fsig} {-0.269299*ipk} {0.160156/fsig} {-0.295012*ipk} {0.164062/fsig} {-0.318696*ipk} {0.167969/fsig} {-0.340301*ipk}
+ {0.171875/fsig} {-0.359786*ipk} {0.175781/fsig} {-0.377122*ipk} {0.179688/fsig} {-0.39229*ipk} {0.183594/fsig} {-0.405282*ipk}
+ {0.1875/fsig} {-0.416101*ipk} {0.191406/fsig} {-0.42476*ipk} {0.195312/fsig} {-0.431283*ipk} {0.199219/fsig} {-0.435704*ipk}
+ {0.203125/fsig} {-0.438065*ipk} {0.207031/fsig} {-0.438421*ipk} {0.210938/fsig} {-0.436833*ipk} {0.214844/fsig} {-0.433373*ipk}
+ {0.21875/fsig} {-0.42812*ipk} {0.222656/fsig} {-0.42116*ipk} {0.226562/fsig} {-0.412588*ipk} {0.230469/fsig} {-0.402505*ipk}
+ {0.234375/fsig} {-0.391018*ipk} {0.238281/fsig} {-0.378238*ipk} {0.242188/fsig} {-0.364283*ipk} {0.246094/fsig} {-0.349273*ipk}
+ {0.25/fsig} {-0.333333*ipk} {0.253906/fsig} {-0.316591*ipk} {0.257812/fsig} {-0.299174*ipk} {0.261719/fsig} {-0.281213*ipk}
+ {0.265625/fsig} {-0.262839*ipk} {0.269531/fsig} {-0.244182*ipk} {0.273438/fsig} {-0.225372*ipk} {0.277344/fsig} {-0.206536*ipk}
+ {0.28125/fsig} {-0.1878*ipk} {0.285156/fsig} {-0.169286*ipk} {0.289062/fsig} {-0.151114*ipk} {0.292969/fsig} {-0.133398*ipk}
+ {0.296875/fsig} {-0.116248*ipk} {0.300781/fsig} {-0.099768*ipk} {0.304688/fsig} {-0.084057*ipk} {0.308594/fsig} {-0.069207*ipk}
+ {0.3125/fsig} {-0.055304*ipk} {0.316406/fsig} {-0.042424*ipk} {0.320312/fsig} {-0.030639*ipk} {0.324219/fsig} {-0.020011*ipk}
+ {0.328125/fsig} {-0.010594*ipk} {0.332031/fsig} {-0.002434*ipk} {0.335938/fsig} {0.004432*ipk} {0.339844/fsig} {0.009976*ipk}
+ {0.34375/fsig} {0.014177*ipk} {0.347656/fsig} {0.017026*ipk} {0.351562/fsig} {0.01852*ipk} {0.355469/fsig} {0.018666*ipk}
+ {0.359375/fsig} {0.017479*ipk} {0.363281/fsig} {0.014983*ipk} {0.367188/fsig} {0.01121*ipk} {0.371094/fsig} {0.0062*ipk}
+ {0.375/fsig} {0*ipk} {0.378906/fsig} {-0.007336*ipk} {0.382812/fsig} {-0.015745*ipk} {0.386719/fsig} {-0.02516*ipk}
+ {0.390625/fsig} {-0.035508*ipk} {0.394531/fsig} {-0.046708*ipk} {0.398438/fsig} {-0.058678*ipk} {0.402344/fsig} {-0.071327*ipk}
+ {0.40625/fsig} {-0.084565*ipk} {0.410156/fsig} {-0.098296*ipk} {0.414062/fsig} {-0.112421*ipk} {0.417969/fsig} {-0.126842*ipk}
+ {0.421875/fsig} {-0.141456*ipk} {0.425781/fsig} {-0.156162*ipk} {0.429688/fsig} {-0.170859*ipk} {0.433594/fsig} {-0.185444*ipk}
+ {0.4375/fsig} {-0.199819*ipk} {0.441406/fsig} {-0.213884*ipk} {0.445312/fsig} {-0.227545*ipk} {0.449219/fsig} {-0.24071*ipk}
+ {0.453125/fsig} {-0.253288*ipk} {0.457031/fsig} {-0.265196*ipk} {0.460938/fsig} {-0.276354*ipk} {0.464844/fsig} {-0.286686*ipk}
+ {0.46875/fsig} {-0.296125*ipk} {0.472656/fsig} {-0.304607*ipk} {0.476562/fsig} {-0.312075*ipk} {0.480469/fsig} {-0.31848*ipk}
+ {0.484375/fsig} {-0.32378*ipk} {0.488281/fsig} {-0.327939*ipk} {0.492188/fsig} {-0.330929*ipk} {0.496094/fsig} {-0.332731*ipk}
+ {0.5/fsig} {-0.333333*ipk} {0.503906/fsig} {-0.332731*ipk} {0.507812/fsig} {-0.330929*ipk} {0.511719/fsig} {-0.327939*ipk}
+ {0.515625/fsig} {-0.32378*ipk} {0.519531/fsig} {-0.31848*ipk} {0.523438/fsig} {-0.312075*ipk} {0.527344/fsig} {-0.304607*ipk}
+ {0.53125/fsig} {-0.296125*ipk} {0.535156/fsig} {-0.286686*ipk} {0.539062/fsig} {-0.276354*ipk} {0.542969/fsig} {-0.265196*ipk}
+ {0.546875/fsig} {-0.253288*ipk} {0.550781/fsig} {-0.24071*ipk} {0.554688/fsig} {-0.227545*ipk} {0.558594/fsig} {-0.213884*ipk}
+ {0.5625/fsig} {-0.199819*ipk} {0.566406/fsig} {-0.185444*ipk} {0.570312/fsig} {-0.170859*ipk} {0.574219/fsig} {-0.156162*ipk}
+ {0.578125/fsig} {-0.141456*ipk} {0.582031/fsig} {-0.126842*ipk} {0.585938/fsig} {-0.112421*ipk} {0.589844/fsig} {-0.098296*ipk}
+ {0.59375/fsig} {-0.084565*ipk} {0.597656/fsig} {-0.071327*ipk} {0.601562/fsig} {-0.058678*ipk} {0.605469/fsig} {-0.046708*ipk}
+ {0.609375/fsig} {-0.035508*ipk} {0.613281/fsig} {-0.02516*ipk} {0.617188/fsig} {-0.015745*ipk} {0.621094/fsig} {-0.007336*ipk}
+ {0.625/fsig} {0*ipk} {0.628906/fsig} {0.0062*ipk} {0.632812/fsig} {0.01121*ipk} {0.636719/fsig} {0.014983*ipk}
+ {0.640625/fsig} {0.017479*ipk} {0.644531/fsig} {0.018666*ipk} {0.648438/fsig} {0.01852*ipk} {0.652344/fsig} {0.017026*ipk}
+ {0.65625/fsig} {0.014177*ipk} {0.660156/fsig} {0.009976*ipk} {0.664062/fsig} {0.004432*ipk} {0.667969/fsig} {-0.002434*ipk}
+ {0.671875/fsig} {-0.010594*ipk} {0.675781/fsig} {-0.020011*ipk} {0.679688/fsig} {-0.030639*ipk} {0.683594/fsig} {-0.042424*ipk}
+ {0.6875/fsig} {-0.055304*ipk} {0.691406/fsig} {-0.069207*ipk} {0.695312/fsig} {-0.084057*ipk} {0.699219/fsig} {-0.099768*ipk}
+ {0.703125/fsig} {-0.116248*ipk} {0.707031/fsig} {-0.133398*ipk} {0.710938/fsig} {-0.151114*ipk} {0.714844/fsig} {-0.169286*ipk}
+ {0.71875/fsig} {-0.1878*ipk} {0.722656/fsig} {-0.206536*ipk} {0.726562/fsig} {-0.225372*ipk} {0.730469/fsig} {-0.244182*ipk}
+ {0.734375/fsig} {-0.262839*ipk} {0.738281/fsig} {-0.281213*ipk} {0.742188/fsig} {-0.299174*ipk} {0.746094/fsig} {-0.316591*ipk}
+ {0.75/fsig} {-0.333333*ipk} {0.753906/fsig} {-0.349273*ipk} {0.757812/fsig} {-0.364283*ipk} {0.761719/fsig} {-0.378238*ipk}
+ {0.765625/fsig} {-0.391018*ipk} {0.769531/fsig} {-0.402505*ipk} {0.773438/fsig} {-0.412588*ipk} {0.777344/fsig} {-0.42116*ipk}
+ {0.78125/fsig} {-0.42812*ipk} {0.785156/fsig} {-0.433373*ipk} {0.789062/fsig} {-0.436833*ipk} {0.792969/fsig} {-0.438421*ipk}
+ {0.796875/fsig} {-0.438065*ipk} {0.800781/fsig} {-0.435704*ipk} {0.804688/fsig} {-0.431283*ipk} {0.808594/fsig} {-0.42476*ipk}
+ {0.8125/fsig} {-0.416101*ipk} {0.816406/fsig} {-0.405282*ipk} {0.820312/fsig} {-0.39229*ipk} {0.824219/fsig} {-0.377122*ipk}
+ {0.828125/fsig} {-0.359786*ipk} {0.832031/fsig} {-0.340301*ipk} {0.835938/fsig} {-0.318696*ipk} {0.839844/fsig} {-0.295012*ipk}
+ {0.84375/fsig} {-0.269299*ipk} {0.847656/fsig} {-0.241619*ipk} {0.851562/fsig} {-0.212043*ipk} {0.855469/fsig} {-0.180653*ipk}
+ {0.859375/fsig} {-0.147539*ipk} {0.863281/fsig} {-0.112804*ipk} {0.867188/fsig} {-0.076555*ipk} {0.871094/fsig} {-0.038912*ipk}
+ {0.875/fsig} {0*ipk} {0.878906/fsig} {0.040047*ipk} {0.882812/fsig} {0.08109*ipk} {0.886719/fsig} {0.122981*ipk}
+ {0.890625/fsig} {0.165568*ipk} {0.894531/fsig} {0.208695*ipk} {0.898438/fsig} {0.252201*ipk} {0.902344/fsig} {0.295921*ipk}
+ {0.90625/fsig} {0.339688*ipk} {0.910156/fsig} {0.383333*ipk} {0.914062/fsig} {0.426686*ipk} {0.917969/fsig} {0.469577*ipk}
+ {0.921875/fsig} {0.511836*ipk} {0.925781/fsig} {0.553295*ipk} {0.929688/fsig} {0.593788*ipk} {0.933594/fsig} {0.63315*ipk}
+ {0.9375/fsig} {0.671223*ipk} {0.941406/fsig} {0.707852*ipk} {0.945312/fsig} {0.742886*ipk} {0.949219/fsig} {0.776181*ipk}
+ {0.953125/fsig} {0.807601*ipk} {0.957031/fsig} {0.837015*ipk} {0.960938/fsig} {0.864301*ipk} {0.964844/fsig} {0.889346*ipk}
+ {0.96875/fsig} {0.912045*ipk} {0.972656/fsig} {0.932303*ipk} {0.976562/fsig} {0.950035*ipk} {0.980469/fsig} {0.965168*ipk}
+ {0.984375/fsig} {0.977637*ipk} {0.988281/fsig} {0.98739*ipk} {0.992188/fsig} {0.994386*ipk} {0.996094/fsig} {0.998595*ipk}
+ {1/fsig} {1*ipk}
+ ) r=0
GSIG INN SIGM WAVE 0 1

.include benches/harness.inc
.end
