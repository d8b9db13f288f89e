# The bipolar square, attempt 2

Attempt 1 with the gate followers' sinks XB1N and XB2N at 6 uA (six units), because the 3 uA sinks also limit the fall of G1 and G2 to about 2 V/us. The square read -8.53% at ss_hot with 141.5 uA of supply, worse than attempt 1 (`signoff sim CONFIG square --corner ss_hot --samples 0` on a scratch configuration, schematic blocks with the extracted core). The follower sinks are not the limit on the square.
