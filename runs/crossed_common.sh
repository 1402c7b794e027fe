# Set-up shared by the crossed-corner runners
# Sourced with the runner's arguments [RUN_FOLDER] [JOBS] ...: sets folder, jobs and crossings and
# leaves the runner's own arguments in "$@".
set -u
cd "$(dirname "${BASH_SOURCE[0]}")/.."
folder=${1:-$default_folder}
jobs=${2:-2}
shift $(( $# < 2 ? $# : 2 ))
mkdir -p runs/crossed "$folder"
folder=$(cd "$folder" && pwd)

# take the crossings from haglane/spice.py so they are defined once
crossings=$(python3 -c "from haglane.spice import CROSSINGS; print(' '.join(CROSSINGS))") || exit 1

# Name files from the tree's root and the run folder as RUN_FOLDER, so no record holds a path of this machine.
local_paths() {
  sed -e "s|$PWD/||g" -e "s|$1/|RUN_FOLDER/|g"
}
export -f local_paths
