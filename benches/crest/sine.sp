* legrms wake-up with the sine wave of the crest set, written by python3 -m records.decks from tests/cases/crest/sine.txt
.param fsig=1meg irms={20u/sqrt(2)} iref=10u tstop=50u
.param ipk={1.4142845*irms}

* SIGNAL
* A current source takes no repeat in ngspice, so a repeating PWL voltage drives a transconductance.
VWAVE WAVE 0 PWL(
+ {0/fsig} {0*ipk} {0.003906/fsig} {0.024541*ipk} {0.007812/fsig} {0.049068*ipk} {0.011719/fsig} {0.073565*ipk}
+ {0.015625/fsig} {0.098017*ipk} {0.019531/fsig} {0.122411*ipk} {0.023438/fsig} {0.14673*ipk} {0.027344/fsig} {0.170962*ipk}
+ {0.03125/fsig} {0.19509*ipk} {0.035156/fsig} {0.219101*ipk} {0.039062/fsig} {0.24298*ipk} {0.042969/fsig} {0.266713*ipk}
+ {0.046875/fsig} {0.290285*ipk} {0.050781/fsig} {0.313682*ipk} {0.054688/fsig} {0.33689*ipk} {0.058594/fsig} {0.359895*ipk}
+ {0.0625/fsig} {0.382683*ipk} {0.066406/fsig} {0.405241*ipk} {0.070312/fsig} {0.427555*ipk} {0.074219/fsig} {0.449611*ipk}
+ {0.078125/fsig} {0.471397*ipk} {0.082031/fsig} {0.492898*ipk} {0.085938/fsig} {0.514103*ipk} {0.089844/fsig} {0.534998*ipk}
+ {0.09375/fsig} {0.55557*ipk} {0.097656/fsig} {0.575808*ipk} {0.101562/fsig} {0.595699*ipk} {0.105469/fsig} {0.615232*ipk}
+ {0.109375/fsig} {0.634393*ipk} {0.113281/fsig} {0.653173*ipk} {0.117188/fsig} {0.671559*ipk} {0.121094/fsig} {0.689541*ipk}
+ {0.125/fsig} {0.707107*ipk} {0.128906/fsig} {0.724247*ipk} {0.132812/fsig} {0.740951*ipk} {0.136719/fsig} {0.757209*ipk}
+ {0.140625/fsig} {0.77301*ipk} {0.144531/fsig} {0.788346*ipk} {0.148438/fsig} {0.803208*ipk} {0.152344/fsig} {0.817585*ipk}
+ {0.15625/fsig} {0.83147*ipk} {0.160156/fsig} {0.844854*ipk} {0.164062/fsig} {0.857729*ipk} {0.167969/fsig} {0.870087*ipk}
+ {0.171875/fsig} {0.881921*ipk} {0.175781/fsig} {0.893224*ipk} {0.179688/fsig} {0.903989*ipk} {0.183594/fsig} {0.91421*ipk}
+ {0.1875/fsig} {0.92388*ipk} {0.191406/fsig} {0.932993*ipk} {0.195312/fsig} {0.941544*ipk} {0.199219/fsig} {0.949528*ipk}
+ {0.203125/fsig} {0.95694*ipk} {0.207031/fsig} {0.963776*ipk} {0.210938/fsig} {0.970031*ipk} {0.214844/fsig} {0.975702*ipk}
+ {0.21875/fsig} {0.980785*ipk} {0.222656/fsig} {0.985278*ipk} {0.226562/fsig} {0.989177*ipk} {0.230469/fsig} {0.99248*ipk}
+ {0.234375/fsig} {0.995185*ipk} {0.238281/fsig} {0.99729*ipk} {0.242188/fsig} {0.998795*ipk} {0.246094/fsig} {0.999699*ipk}
+ {0.25/fsig} {1*ipk} {0.253906/fsig} {0.999699*ipk} {0.257812/fsig} {0.998795*ipk} {0.261719/fsig} {0.99729*ipk}
+ {0.265625/fsig} {0.995185*ipk} {0.269531/fsig} {0.99248*ipk} {0.273438/fsig} {0.989177*ipk} {0.277344/fsig} {0.985278*ipk}
+ {0.28125/fsig} {0.980785*ipk} {0.285156/fsig} {0.975702*ipk} {0.289062/fsig} {0.970031*ipk} {0.292969/fsig} {0.963776*ipk}
+ {0.296875/fsig} {0.95694*ipk} {0.300781/fsig} {0.949528*ipk} {0.304688/fsig} {0.941544*ipk} {0.308594/fsig} {0.932993*ipk}
+ {0.3125/fsig} {0.92388*ipk} {0.316406/fsig} {0.91421*ipk} {0.320312/fsig} {0.903989*ipk} {0.324219/fsig} {0.893224*ipk}
+ {0.328125/fsig} {0.881921*ipk} {0.332031/fsig} {0.870087*ipk} {0.335938/fsig} {0.857729*ipk} {0.339844/fsig} {0.844854*ipk}
+ {0.34375/fsig} {0.83147*ipk} {0.347656/fsig} {0.817585*ipk} {0.351562/fsig} {0.803208*ipk} {0.355469/fsig} {0.788346*ipk}
+ {0.359375/fsig} {0.77301*ipk} {0.363281/fsig} {0.757209*ipk} {0.367188/fsig} {0.740951*ipk} {0.371094/fsig} {0.724247*ipk}
+ {0.375/fsig} {0.707107*ipk} {0.378906/fsig} {0.689541*ipk} {0.382812/fsig} {0.671559*ipk} {0.386719/fsig} {0.653173*ipk}
+ {0.390625/fsig} {0.634393*ipk} {0.394531/fsig} {0.615232*ipk} {0.398438/fsig} {0.595699*ipk} {0.402344/fsig} {0.575808*ipk}
+ {0.40625/fsig} {0.55557*ipk} {0.410156/fsig} {0.534998*ipk} {0.414062/fsig} {0.514103*ipk} {0.417969/fsig} {0.492898*ipk}
+ {0.421875/fsig} {0.471397*ipk} {0.425781/fsig} {0.449611*ipk} {0.429688/fsig} {0.427555*ipk} {0.433594/fsig} {0.405241*ipk}
+ {0.4375/fsig} {0.382683*ipk} {0.441406/fsig} {0.359895*ipk} {0.445312/fsig} {0.33689*ipk} {0.449219/fsig} {0.313682*ipk}
+ {0.453125/fsig} {0.290285*ipk} {0.457031/fsig} {0.266713*ipk} {0.460938/fsig} {0.24298*ipk} {0.464844/fsig} {0.219101*ipk}
+ {0.46875/fsig} {0.19509*ipk} {0.472656/fsig} {0.170962*ipk} {0.476562/fsig} {0.14673*ipk} {0.480469/fsig} {0.122411*ipk}
+ {0.484375/fsig} {0.098017*ipk} {0.488281/fsig} {0.073565*ipk} {0.492188/fsig} {0.049068*ipk} {0.496094/fsig} {0.024541*ipk}
+ {0.5/fsig} {0*ipk} {0.503906/fsig} {-0.024541*ipk} {0.507812/fsig} {-0.049068*ipk} {0.511719/fsig} {-0.073565*ipk}
+ {0.515625/fsig} {-0.098017*ipk} {0.519531/fsig} {-0.122411*ipk} {0.523438/fsig} {-0.14673*ipk} {0.527344/fsig} {-0.170962*ipk}
+ {0.53125/fsig} {-0.19509*ipk} {0.535156/fsig} {-0.219101*ipk} {0.539062/fsig} {-0.24298*ipk} {0.542969/fsig} {-0.266713*ipk}
+ {0.546875/fsig} {-0.290285*ipk} {0.550781/fsig} {-0.313682*ipk} {0.554688/fsig} {-0.33689*ipk} {0.558594/fsig} {-0.359895*ipk}
+ {0.5625/fsig} {-0.382683*ipk} {0.566406/fsig} {-0.405241*ipk} {0.570312/fsig} {-0.427555*ipk} {0.574219/fsig} {-0.449611*ipk}
+ {0.578125/fsig} {-0.471397*ipk} {0.582031/fsig} {-0.492898*ipk} {0.585938/fsig} {-0.514103*ipk} {0.589844/fsig} {-0.534998*ipk}
+ {0.59375/fsig} {-0.55557*ipk} {0.597656/fsig} {-0.575808*ipk} {0.601562/fsig} {-0.595699*ipk} {0.605469/fsig} {-0.615232*ipk}
+ {0.609375/fsig} {-0.634393*ipk} {0.613281/fsig} {-0.653173*ipk} {0.617188/fsig} {-0.671559*ipk} {0.621094/fsig} {-0.689541*ipk}
+ {0.625/fsig} {-0.707107*ipk} {0.628906/fsig} {-0.724247*ipk} {0.632812/fsig} {-0.740951*ipk} {0.636719/fsig} {-0.757209*ipk}
+ {0.640625/fsig} {-0.77301*ipk} {0.644531/fsig} {-0.788346*ipk} {0.648438/fsig} {-0.803208*ipk} {0.652344/fsig} {-0.817585*ipk}
+ {0.65625/fsig} {-0.83147*ipk} {0.660156/fsig} {-0.844854*ipk} {0.664062/fsig} {-0.857729*ipk} {0.667969/fsig} {-0.870087*ipk}
+ {0.671875/fsig} {-0.881921*ipk} {0.675781/fsig} {-0.893224*ipk} {0.679688/fsig} {-0.903989*ipk} {0.683594/fsig} {-0.91421*ipk}
+ {0.6875/fsig} {-0.92388*ipk} {0.691406/fsig} {-0.932993*ipk} {0.695312/fsig} {-0.941544*ipk} {0.699219/fsig} {-0.949528*ipk}
+ {0.703125/fsig} {-0.95694*ipk} {0.707031/fsig} {-0.963776*ipk} {0.710938/fsig} {-0.970031*ipk} {0.714844/fsig} {-0.975702*ipk}
+ {0.71875/fsig} {-0.980785*ipk} {0.722656/fsig} {-0.985278*ipk} {0.726562/fsig} {-0.989177*ipk} {0.730469/fsig} {-0.99248*ipk}
+ {0.734375/fsig} {-0.995185*ipk} {0.738281/fsig} {-0.99729*ipk} {0.742188/fsig} {-0.998795*ipk} {0.746094/fsig} {-0.999699*ipk}
+ {0.75/fsig} {-1*ipk} {0.753906/fsig} {-0.999699*ipk} {0.757812/fsig} {-0.998795*ipk} {0.761719/fsig} {-0.99729*ipk}
+ {0.765625/fsig} {-0.995185*ipk} {0.769531/fsig} {-0.99248*ipk} {0.773438/fsig} {-0.989177*ipk} {0.777344/fsig} {-0.985278*ipk}
+ {0.78125/fsig} {-0.980785*ipk} {0.785156/fsig} {-0.975702*ipk} {0.789062/fsig} {-0.970031*ipk} {0.792969/fsig} {-0.963776*ipk}
+ {0.796875/fsig} {-0.95694*ipk} {0.800781/fsig} {-0.949528*ipk} {0.804688/fsig} {-0.941544*ipk} {0.808594/fsig} {-0.932993*ipk}
+ {0.8125/fsig} {-0.92388*ipk} {0.816406/fsig} {-0.91421*ipk} {0.820312/fsig} {-0.903989*ipk} {0.824219/fsig} {-0.893224*ipk}
+ {0.828125/fsig} {-0.881921*ipk} {0.832031/fsig} {-0.870087*ipk} {0.835938/fsig} {-0.857729*ipk} {0.839844/fsig} {-0.844854*ipk}
+ {0.84375/fsig} {-0.83147*ipk} {0.847656/fsig} {-0.817585*ipk} {0.851562/fsig} {-0.803208*ipk} {0.855469/fsig} {-0.788346*ipk}
+ {0.859375/fsig} {-0.77301*ipk} {0.863281/fsig} {-0.757209*ipk} {0.867188/fsig} {-0.740951*ipk} {0.871094/fsig} {-0.724247*ipk}
+ {0.875/fsig} {-0.707107*ipk} {0.878906/fsig} {-0.689541*ipk} {0.882812/fsig} {-0.671559*ipk} {0.886719/fsig} {-0.653173*ipk}
+ {0.890625/fsig} {-0.634393*ipk} {0.894531/fsig} {-0.615232*ipk} {0.898438/fsig} {-0.595699*ipk} {0.902344/fsig} {-0.575808*ipk}
+ {0.90625/fsig} {-0.55557*ipk} {0.910156/fsig} {-0.534998*ipk} {0.914062/fsig} {-0.514103*ipk} {0.917969/fsig} {-0.492898*ipk}
+ {0.921875/fsig} {-0.471397*ipk} {0.925781/fsig} {-0.449611*ipk} {0.929688/fsig} {-0.427555*ipk} {0.933594/fsig} {-0.405241*ipk}
+ {0.9375/fsig} {-0.382683*ipk} {0.941406/fsig} {-0.359895*ipk} {0.945312/fsig} {-0.33689*ipk} {0.949219/fsig} {-0.313682*ipk}
+ {0.953125/fsig} {-0.290285*ipk} {0.957031/fsig} {-0.266713*ipk} {0.960938/fsig} {-0.24298*ipk} {0.964844/fsig} {-0.219101*ipk}
+ {0.96875/fsig} {-0.19509*ipk} {0.972656/fsig} {-0.170962*ipk} {0.976562/fsig} {-0.14673*ipk} {0.980469/fsig} {-0.122411*ipk}
+ {0.984375/fsig} {-0.098017*ipk} {0.988281/fsig} {-0.073565*ipk} {0.992188/fsig} {-0.049068*ipk} {0.996094/fsig} {-0.024541*ipk}
+ {1/fsig} {0*ipk}
+ ) r=0
GSIG INN SIGM WAVE 0 1

.include benches/harness.inc
.end
