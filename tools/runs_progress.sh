# A line as each signoff run under DIR ends, while PID runs: runs_progress.sh PID DIR 'FIGURE_REGEX'
pid=$1 dir=$2 figs=$3
declare -A seen noted
t0=$(date +%s)
report() {
  local run=$1 rdir=$2 src=$3 line
  line=$(grep -hE "^($figs) = " "$src" 2>/dev/null | sort -u | tr '\n' ',' | sed 's/,$//; s/,/, /g')
  printf 'progress: [%3d min] %s done%s\n' $(( ($(date +%s) - t0) / 60 )) "$run" "${line:+: $line}"
}
poll() {
  local rdir run
  for rdir in $(find "$dir" -mindepth 3 -name run.sp -printf '%h\n' 2>/dev/null | sort); do
    run=${rdir#"$dir"/}; run=${run//\/spec\// }
    [[ -n ${seen[$rdir]} ]] && continue
    # ended: post.log written, or (no post script) ngspice's closing note seen twice
    if [[ -s $rdir/post.log ]]; then
      seen[$rdir]=1; report "$run" "$rdir" "$rdir/post.log"
    elif grep -q 'Simulation executed from .control section' "$rdir/run.log" 2>/dev/null; then
      if [[ -n ${noted[$rdir]} && ! -e $rdir/post.log.cmd ]]; then
        seen[$rdir]=1; report "$run" "$rdir" "$rdir/run.log"
      fi
      noted[$rdir]=1
    fi
  done
}
while kill -0 "$pid" 2>/dev/null; do poll; sleep 10; done
poll
