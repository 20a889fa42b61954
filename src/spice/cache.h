// ---------------------------------------------------------------------------
// cache.h  stored replies of a reference worker group
// ---------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/characterise.h"

namespace gadrive::spice {

using json = nlohmann::json;

// a deck's text and the two files it includes
struct DeckSource {
  std::string deck;
  std::string header;    // models header path
  std::string netlist;   // cell netlist path
};

// ngspice version of the headers gadrive is built against
std::string ngspice_version();

// Replies of one worker group, one JSON file a request below folder. The
// key hashes the contents of both included files, never their paths, so a
// copy of the project in another folder finds the same entries. Both files
// are read again for every batch of keys.
class ReferenceCache {
 public:
  ReferenceCache(std::string folder, DeckSource source, size_t group, std::string version);

  std::string key(const json& request) const;
  std::string entry_path(const std::string& key) const;

  // the stored reply; nothing on a miss, and a garbled entry fails
  std::optional<json> find(const json& request) const;

  // Requests for the cached group come from the store where they can; the
  // misses and every other group's requests go to run in one batch.
  // Replies keep the order of requests, and a reply with "error" is never
  // stored.
  std::vector<json> run(const characterise::Runner& run,
                        const std::vector<std::pair<size_t, json>>& requests);

  const std::string& folder() const { return folder_; }
  size_t             group() const { return group_; }
  long               hits() const { return hits_; }
  long               misses() const { return misses_; }

  // "8 hits, 0 misses (build/cache)"
  std::string summary() const;

 private:
  struct Inputs;
  Inputs              read_inputs() const;
  std::string         key_of(const Inputs& inputs, const json& request) const;
  std::optional<json> load(const std::string& key, const json& request) const;
  void                store(const Inputs& inputs, const std::string& key, const json& request,
                            const json& reply) const;

  std::string folder_;
  DeckSource  source_;
  size_t      group_;
  std::string version_;
  long        hits_   = 0;
  long        misses_ = 0;
};

}  // namespace gadrive::spice
