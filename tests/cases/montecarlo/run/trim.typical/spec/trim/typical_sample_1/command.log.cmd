cd /work && bash -e -o pipefail -c 'python3 bench/trim.py'
