load clockphase
gds write clockphase
quit -noprompt
