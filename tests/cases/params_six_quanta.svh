// Test case: a parameter file that lost one quantum line.
defparam u_channel.Q0_PC = 0.4375;
defparam u_channel.Q1_PC = 0.4375;
defparam u_channel.Q2_PC = 0.4375;
defparam u_channel.Q3_PC = 0.4375;
defparam u_channel.Q4_PC = 0.4375;
defparam u_channel.Q6_PC = 0.4375;
