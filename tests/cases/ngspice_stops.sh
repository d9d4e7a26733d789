#!/bin/sh
# Answers the first command with half a measurement, then exits as a crashed simulator would
read line
printf 'blb_sense           =  1.79\n'
exit 3
