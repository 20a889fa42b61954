// ---------------------------------------------------------------------------
// commands_bench.h  inputs shared by the playback-side benches
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/characterise.h"
#include "characterise/corners.h"
#include "cli/commands.h"
#include "ibis/model.h"
#include "spice/cache.h"
#include "spice/pool.h"

namespace gadrive::cli {

// the corner and reference netlist a bench runs on
struct Reference {
  characterise::Corner corner;
  std::string          header;
  std::string          netlist;
  std::string          folder;
};

// signoff's corner and netlist, or --corner, --header and --netlist; a
// corner that differs from gadrive's fails
Reference reference_of(const Arguments& arguments, const Paths& paths, const std::string& step);

// Signoff's reference when it runs the bench (or --netlist's), which must be
// at corner; otherwise the kit's netlist at corner with gadrive's own models
// header and the corner's temperature, in <build>/<step>/<corner>.
Reference corner_reference(const Arguments& arguments, const Paths& paths,
                           const std::string& corner, const std::string& step);

// the kit's netlist at the named corner with gadrive's own models header,
// its run folder <build>/<step>/<corner>
Reference kit_reference(const Paths& paths, const std::string& corner, const std::string& step);

// the reference netlist with the same substitutions as the characterised
// copy, written into the reference's folder, and the cell's ports
struct ReferenceCopy {
  std::string              path;
  std::vector<std::string> ports;
};
ReferenceCopy reference_copy(const Reference& reference, const characterise::Mode& mode,
                             const Paths& paths);

// The reference decks of one bench load, one a deck start (deck_starts),
// each behind its own cache in <build>/cache. Requests name group() and go
// to the deck at which their operating point starts; requests for other
// groups pass through to the runner.
class ReferenceDecks {
 public:
  ReferenceDecks(std::vector<spice::ReferenceCache> caches, const characterise::Mode& mode,
                 double enable_on)
      : caches_(std::move(caches)), mode_(mode), enable_on_(enable_on) {}

  size_t group() const { return caches_.front().group(); }

  std::vector<nlohmann::json> run(const characterise::Runner& run,
                                  const std::vector<std::pair<size_t, nlohmann::json>>& requests);

  // "8 hits, 0 misses (build/cache)" over every deck
  std::string summary() const;

 private:
  std::vector<spice::ReferenceCache> caches_;
  characterise::Mode                 mode_;
  double                             enable_on_;
};

// the reference decks; load holds a playback load's lines on the
// fixture's pad_n, empty for none. Benches with many reference loads make
// the copy once and pass it.
ReferenceDecks add_reference_worker(spice::Pool& pool, const Reference& reference,
                                    const characterise::Mode& mode, const Paths& paths,
                                    const std::string& load = "",
                                    const std::string& name = "reference");
ReferenceDecks add_reference_worker(spice::Pool& pool, const Reference& reference,
                                    const characterise::Mode& mode, const Paths& paths,
                                    const ReferenceCopy& copy, const std::string& load,
                                    const std::string& name);

characterise::Runner runner_of(spice::Pool& pool);

void report_cache(const std::string& bench, const ReferenceDecks& cache);

const ibis::Model& model_of(const ibis::File& file, const characterise::Mode& mode,
                            const std::string& path);

// what every playback-side bench reads: the mode, signoff's reference and
// the written file, whose model for the mode must exist
struct BenchInputs {
  Paths              paths;
  characterise::Mode mode;
  Reference          reference;
  std::string        ibis_file;
  ibis::File         file;

  const ibis::Model& model() const { return model_of(file, mode, ibis_file); }
};

BenchInputs bench_inputs(const Arguments& arguments, const std::string& step);

// The transient playback of a user's list of loads (the format of
// decks/loads_io_strong.txt): the staged and the single-stage model against
// the transistor pad, printed as user_loads_* figures and kept in
// <build>/user_loads/<corner>/<model>.json.
int run_user_loads(const BenchInputs& inputs, const std::string& path, int jobs);

// Whether a gadrive edges result passes: its own-fixture, held-out and
// single-stage own-fixture crossings within the crossing bound, the falling
// edges into one resistor to a rail within twice it, none missing, and its
// end points within theirs. A missing figure throws.
bool edges_passed(const nlohmann::json& result);

}  // namespace gadrive::cli
